# ---------------------------------------------------------------------------
# test_figures.py  C_comp, [Ramp], waveforms and segment tables, checked again
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from batch_support import batch_ngspice, crossing  # noqa: E402

ROOT  = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
MODEL = "gpiov2_dm6_fast"


def ibis_model_block():
    text = (BUILD / "ibis" / "gpiov2.ibs").read_text()
    start = re.search(rf"^\[Model\]\s+{MODEL}\s*$", text, re.MULTILINE)
    assert start, f"[Model] {MODEL} missing"
    return text[start.start():]


SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(token):
    match = re.fullmatch(r"([-+0-9.eE]+)([TGMkmunpf]?)", token)
    assert match, f"not an IBIS number: {token}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def ramp_typ(keyword):
    block = ibis_model_block()
    line = re.search(rf"^{re.escape(keyword)}\s+(\S+)", block, re.MULTILINE)
    assert line, f"{keyword} missing"
    dv, dt = line.group(1).split("/")
    return number(dv) / number(dt)


def ccomp_typ():
    line = re.search(r"^C_comp\s+(\S+)", ibis_model_block(), re.MULTILINE)
    assert line, "C_comp missing"
    return number(line.group(1))


# The written [Ramp] at tt against the characterisation's own run, the swing
# taken between the fixture's DC levels before and after the edge
@pytest.mark.parametrize("edge, keyword", [("rise_gnd", "dV/dt_r"), ("fall_vddio", "dV/dt_f")])
def test_ramp_matches_hand_calculation(edge, keyword):
    wave = json.loads((BUILD / "char" / "tt" / f"{MODEL}.{edge}.wave.json").read_text())
    levels = json.loads((BUILD / "char" / "tt" / f"{MODEL}.json").read_text())["edges"][edge]
    time, pad, data = wave["time"], wave["pad"], wave["data"]
    t0 = crossing(time, data, 0.5 * max(data), 0.0)
    first, final = levels["start_level"], levels["dc_level"]
    assert all(math.isfinite(level) for level in (first, final)) and first != final, levels
    t20 = crossing(time, pad, first + 0.2 * (final - first), t0)
    t80 = crossing(time, pad, first + 0.8 * (final - first), t0)
    by_hand = 0.6 * abs(final - first) / (t80 - t20)
    written = ramp_typ(keyword)
    assert abs(written - by_hand) <= 0.005 * by_hand, (written, by_hand)


# ---------------------------------------------------------------------------
# [Ramp] against a settled second simulation
# ---------------------------------------------------------------------------
RAMP_COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}

# The edge is run twice on the characterised deck. The first run keeps the
# characterisation's 50 ps step through the 80% point, which batch ngspice
# can only hold for a whole run; the second takes 2 ns steps out to 1 us
# for the settled end, because at ss the end still moved 0.45 mV in the last
# 32 ns of a 256 ns run.
EDGE_RUN     = "tran 100p 13n 0 50p"
SETTLE_RUN   = "tran 100p 1025n 0 2n"
SETTLE_SPAN  = 64e-9
SETTLE_LIMIT = 1e-5
# The two runs met the written figures within 0.08% at every corner, and the
# swing to the window's end missed them by 0.79% (tt) to 27% (ss), in the
# runs of 2026-12-21.
RAMP_SHARE = 0.005


def ramp_columns(keyword):
    block = ibis_model_block()
    assert re.search(r"^\[Ramp\]\s*\n\|\s*variable\s+typ\s+min\s+max\s*$", block, re.MULTILINE), \
        "[Ramp] without its typ, min and max header"
    line = re.search(rf"^{re.escape(keyword)}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", block, re.MULTILINE)
    assert line, f"{keyword} missing or without three columns"
    ramps = {}
    for column, token in zip(("typ", "min", "max"), line.groups()):
        if token == "NA":
            continue
        dv, dt = token.split("/")
        ramps[column] = number(dv) / number(dt)
    assert "typ" in ramps, f"{keyword}: the typical column is NA"
    return ramps


# the characterisation's rising edge into 50 ohm to GND: OUT from 0 V to
# VCCD 1 ns in, 100 ps long, with the driver enabled
def rising_edge_deck(corner, analysis):
    deck = (BUILD / "run" / "char" / corner / "fixture.sp").read_text()
    supply = re.search(r"^Vvccd\s+vccd_n\s+0\s+dc\s+(\S+)$", deck, re.MULTILINE)
    assert supply and "\n.end\n" in deck, f"{corner}: not a characterised fixture deck"
    vccd = float(supply.group(1))
    control = f"""
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter venable dc = {-vccd}
alter rforce = 1e12
alter rload = 50
alter vterm dc = 0
alter vdata dc = {-vccd}
alter @vedge[pulse] = [ 0 {vccd} 1n 100p 100p 1 2 ]
save v(pad_n) v(data_n)
{analysis}
wrdata edge.txt v(pad_n) v(data_n)
.endc
"""
    return deck.replace("\n.end\n", "\n" + control + ".end\n", 1)


# time, PAD and OUT of one run, and its wall time
def timed_edge(corner, analysis):
    started = monotonic()
    _, written = batch_ngspice(rising_edge_deck(corner, analysis), "edge.txt")
    rows = [list(map(float, line.split())) for line in written.split("\n") if line.strip()]
    assert len(rows) > 10, f"{corner}: {analysis} wrote {len(rows)} rows"
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows], \
        monotonic() - started


# the end level of a run whose last SETTLE_SPAN moves less than SETTLE_LIMIT
def settled_end(time, pad):
    tail = [level for moment, level in zip(time, pad) if moment >= time[-1] - SETTLE_SPAN]
    assert len(tail) > 1, "no samples in the settling span"
    movement = max(tail) - min(tail)
    assert movement < SETTLE_LIMIT, f"the last {SETTLE_SPAN * 1e9:g} ns move {movement * 1e3:.4f} mV"
    return pad[-1]


def agrees(written, simulated):
    return abs(written - simulated) <= RAMP_SHARE * simulated


def test_ramp_matches_a_settled_run():
    written = ramp_columns("dV/dt_r")
    corners = [corner for corner, column in RAMP_COLUMNS.items() if column in written]
    jobs = [(corner, run) for run in (EDGE_RUN, SETTLE_RUN) for corner in corners]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: timed_edge(*job), jobs)))
    misses = []
    for corner in corners:
        time, pad, data, edge_seconds = runs[(corner, EDGE_RUN)]
        settle_time, settle_pad, _, settle_seconds = runs[(corner, SETTLE_RUN)]
        assert abs(settle_pad[0] - pad[0]) < 1e-6, (corner, settle_pad[0], pad[0])
        first, final = pad[0], settled_end(settle_time, settle_pad)
        t0 = crossing(time, data, 0.5 * max(data), 0.0)
        t20 = crossing(time, pad, first + 0.2 * (final - first), t0)
        t80 = crossing(time, pad, first + 0.8 * (final - first), t0)
        simulated = 0.6 * (final - first) / (t80 - t20)
        column = RAMP_COLUMNS[corner]
        print(f"{corner}: written {written[column] * 1e-9:.5f} V/ns, settled run "
              f"{simulated * 1e-9:.5f} V/ns ({100 * (written[column] / simulated - 1):+.3f}%), "
              f"end {final:.7f} V, runs {edge_seconds:.1f} s and {settle_seconds:.1f} s")
        if not agrees(written[column], simulated):
            misses.append((corner, written[column], simulated))
    assert not misses, misses


def test_ramp_check_limits():
    # the share, just inside and just past
    assert agrees(1.0049, 1.0) and agrees(0.9951, 1.0)
    assert not agrees(1.0051, 1.0) and not agrees(0.9949, 1.0)
    # the settling span, just inside and just past
    time = [k * 1e-9 for k in range(129)]
    assert settled_end(time, [1.0] * 64 + [1.0 + 0.99e-5 * (k % 2) for k in range(65)]) is not None
    with pytest.raises(AssertionError):
        settled_end(time, [1.0] * 64 + [1.0 + 1.01e-5 * (k % 2) for k in range(65)])


def test_ramp_columns_fail_on_garbled_lines(monkeypatch):
    header = "[Model]             gpiov2_dm6_fast\n[Ramp]\n| variable typ min max\n"
    for text in (header + "dV/dt_r 1.0/2.0n NA\n", header + "dV/dt_r NA 1.0/2.0n NA\n",
                 header + "dV/dt_r 1.0/2.0x NA NA\n", header.replace("typ", "") + "dV/dt_r 1 2 3\n"):
        monkeypatch.setitem(globals(), "ibis_model_block", lambda: text)
        with pytest.raises(AssertionError):
            ramp_columns("dV/dt_r")
    monkeypatch.setitem(globals(), "ibis_model_block",
                        lambda: header + "dV/dt_r 1.0/2.0n NA 3.0/1.0n\n")
    assert ramp_columns("dV/dt_r") == pytest.approx({"typ": 0.5e9, "max": 3.0e9})


def test_ccomp_matches_step_response():
    # the characterised tt fixture, driver off, a 100 mV step through 1 kohm
    deck = (BUILD / "run" / "char" / "tt" / "fixture.sp").read_text()
    resistance, low, high = 1e3, 1.60, 1.70
    control = f"""
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter venable dc = 0
alter rforce = 1e12
alter rload = {resistance}
alter @vterm[pulse] = [ {low} {high} 1n 1p 1p 1 2 ]
save v(pad_n)
tran 5p 8n 0 5p
wrdata step.txt v(pad_n)
.endc
"""
    assert "\n.end\n" in deck and "Vterm     term       0  dc 0\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    deck = deck.replace("Vterm     term       0  dc 0\n",
                        f"Vterm     term       0  dc {low} pulse({low} {low} 1 1p 1p 1 2)\n")
    _, written = batch_ngspice(deck, "step.txt")
    rows = [list(map(float, line.split())) for line in written.split("\n") if line.strip()]
    time = [row[0] for row in rows]
    pad = [row[1] for row in rows]
    start = pad[0]
    final = pad[-1]
    assert final - start > 0.09, "the pad did not follow the step"
    tau = crossing(time, pad, start + (1 - math.exp(-1)) * (final - start), 1e-9) - 1e-9
    by_step = tau / resistance
    written = ccomp_typ()
    assert abs(written - by_step) <= 0.15 * by_step, (written, by_step)


def written_models():
    run = subprocess.run([str(BUILD / "gadrive"), "ibis-json", str(BUILD / "ibis" / "gpiov2.ibs")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return {model["name"]: model for model in json.loads(run.stdout)["models"]}


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k] >= x:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    raise AssertionError(f"{x} lies beyond the table")


# The written 50-ohm tables at the typical column against the characterisation's
# own run at the same times from the OUT edge: a shifted time zero, a swapped
# fixture or a resampling error past 1 mV shows here.
@pytest.mark.parametrize("edge, index, run", [("rising", 0, "rise_gnd"), ("rising", 1, "rise_vddio"),
                                              ("falling", 0, "fall_gnd"), ("falling", 1, "fall_vddio")])
def test_written_waveform_matches_its_run(edge, index, run):
    table = written_models()[MODEL][edge][index]
    wave = json.loads((BUILD / "char" / "tt" / f"{MODEL}.{run}.wave.json").read_text())
    assert table["v_fixture"]["typ"] == wave["v_term"]
    t0 = wave["time_zero"]
    first, final = table["typ"][0], table["typ"][-1]
    for fraction in (0.2, 0.5, 0.8):
        at = crossing(table["time"], table["typ"], first + fraction * (final - first), 0.0)
        simulated = interpolate(wave["time"], wave["pad"], t0 + at)
        written = interpolate(table["time"], table["typ"], at)
        assert abs(written - simulated) <= 1e-3, (fraction, written, simulated)


# One segment table point against a second simulation of the plan's own
# definition: s3 alone with OUT low (every other segment gate cut and held
# off) less the driver off, at PAD 1.65 V, read at s3's drain sources. The
# table reads s3's drains with every segment following OUT (doc/gadrive.md
# section 7), so this holds the two definitions to 1% at that point.
def test_segment_pulldown_matches_a_direct_run():
    deck = (BUILD / "run" / "char" / "tt" / "fixture.sp").read_text()
    netlist = BUILD / "netlist"
    drains, cut = (str((netlist / f"sky130_fd_io__top_gpiov2.{kind}.spice").resolve())
                   for kind in ("drains", "cut"))
    assert f".include {drains}\n" in deck, "the tt deck does not include the drain netlist"
    deck = deck.replace(f".include {drains}\n", f".include {cut}\n", 1)
    cuts = sorted(set(re.findall(r"^(Ecut_\S+)", Path(cut).read_text(), re.MULTILINE)))
    assert cuts, "no gate cuts in the cut netlist"
    gains = "\n".join(f"alter e.xdut.xopath_q0.{name.lower()} gain = "
                      f"{1 if name.lower() in ('ecut_pd_h_3', 'ecut_pd_h_4', 'ecut_pu_h_n_3') else 0}"
                      for name in cuts)
    base = "v.xdut.xopath_q0.xodrvr_q0.xodrvr_q0."
    drains = [base + "xpddrvr_strong_q0.vgd_s3_pd#branch", base + "xpudrvr_strong_q0.vgd_s3_pu#branch"]
    control = f"""
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter rforce = 1e-6
{gains}
alter venable dc = -1.8
alter vdata dc = -1.8
dc vpad 0 1.65 0.0375
print {drains[0]}[44] {drains[1]}[44]
alter venable dc = 0
dc vpad 0 1.65 0.0375
print {drains[0]}[44] {drains[1]}[44]
.endc
"""
    assert "\n.end\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    stdout, _ = batch_ngspice(deck)
    values = [float(v) for v in re.findall(r"#branch\[44\] = (\S+)", stdout)]
    assert len(values) == 4, stdout[-2000:]
    direct = (values[0] + values[1]) - (values[2] + values[3])
    table = written_models()[f"{MODEL}_s3"]["pulldown"]
    written = interpolate(table["voltage"], table["typ"], 1.65)
    assert direct > 1e-3, direct
    assert abs(written - direct) <= 0.01 * direct, (written, direct)


# One refined [Pulldown] row at tt against operating points at that PAD level
# on the characterised deck (OUT low, then the driver off). The row is the
# lowest positive one off the 37.5 mV lattice, where the current is nearly
# proportional to PAD, so a row written one refined step away from its level
# differs by far more than the 1% allowed.
def test_refined_pulldown_row_matches_operating_points():
    result = json.loads((BUILD / "char" / "tt" / f"{MODEL}.json").read_text())
    table = result["tables"]["pulldown"]
    rows = list(zip(table["voltage"], table["current"]))
    refined = [(v, i) for v, i in rows if v > 0 and abs(v / 0.0375 - round(v / 0.0375)) > 1e-6]
    assert refined, "no refined positive row in the tt [Pulldown]"
    level, current = refined[0]
    # the sampling step the row was walked at: the coarsest 37.5 mV / 2^k
    # of which the level is a whole multiple
    step = 0.0375
    while abs(level / step - round(level / step)) > 1e-6:
        step /= 2
    assert step / level > 0.02, (level, step)
    deck = (BUILD / "run" / "char" / "tt" / "fixture.sp").read_text()
    control = f"""
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter rforce = 1e-6
alter venable dc = -1.8
alter vdata dc = -1.8
alter vpad dc = {level!r}
op
print vsense#branch v(pad_n)
alter venable dc = 0
op
print vsense#branch v(pad_n)
.endc
"""
    assert "\n.end\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    stdout, _ = batch_ngspice(deck)
    values = [float(v) for v in re.findall(r"vsense#branch = (\S+)", stdout)]
    pads = [float(v) for v in re.findall(r"v\(pad_n\) = (\S+)", stdout)]
    assert len(values) == 2 and len(pads) == 2, stdout[-2000:]
    assert all(abs(pad - level) < 1e-6 for pad in pads), (pads, level)
    direct = values[0] - values[1]
    assert direct > 1e-4, direct
    assert abs(current - direct) <= 0.01 * abs(direct), (level, current, direct)


# One DC playback point that the characterisation solved on the driven
# state's simulated PAD currents, 25 ohm to VDDIO/2 with OUT low at tt,
# against an operating point of the characterised deck with that load.
def test_dc_point_matches_an_operating_point():
    result = json.loads((BUILD / "char" / "tt" / f"{MODEL}.json").read_text())
    points = {point["name"]: point for point in result["dc_points"]}
    assert len(points) == 24, sorted(points)
    point = points["25ohm_half_low"]
    deck = (BUILD / "run" / "char" / "tt" / "fixture.sp").read_text()
    control = """
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter rforce = 1e12
alter rload = 25
alter vterm dc = 1.65
alter venable dc = -1.8
alter vdata dc = -1.8
op
print v(pad_n)
.endc
"""
    assert "\n.end\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    stdout, _ = batch_ngspice(deck)
    pads = [float(v) for v in re.findall(r"v\(pad_n\) = (\S+)", stdout)]
    assert len(pads) == 1, stdout[-2000:]
    direct = (1.65 - pads[0]) / 25
    assert direct > 10e-3, direct
    assert abs(point["current"] - direct) <= 0.01 * direct, (point, direct)
    assert abs(point["pad"] - pads[0]) <= 0.01 * pads[0], (point, pads[0])


# The segment tables add up to the whole pad's at its rows within the
# interpolation bound. The misses at the rows where the whole table's current
# is near zero stand in signoff/pending (gadrive:repair:segment_sum).
KNOWN_SUM_MISSES = {("tt", "pulldown"), ("ss", "pulldown")}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("side", ["pulldown", "pullup"])
def test_segment_tables_add_up_to_the_whole_pad(corner, side):
    if (corner, side) in KNOWN_SUM_MISSES:
        pytest.xfail("listed miss gadrive:repair:segment_sum")
    result = json.loads((BUILD / "char" / corner / f"{MODEL}.json").read_text())
    check = result["segments"]["sum_against_whole"][side]
    assert check["points"] > 10
    assert check["worst_ratio"] <= 1.0, check
