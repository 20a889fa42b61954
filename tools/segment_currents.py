#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# segment_currents.py  segment drain currents against K(t)*I(V) at one point
# ---------------------------------------------------------------------------
import argparse
import bisect
import json
import math
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODEL      = "gpiov2_dm6_fast"
TERMS      = ("gnd", "half", "vddio")
EDGE_DELAY = 1e-9
EDGE_TIME  = 100e-12
RUN_AFTER  = 30e-9
HOLD_OFF   = 0.2e-9
SIDES      = ("pd", "pu")


class Failure(Exception):
    pass


# ---------------------------------------------------------------------------
# loads
# ---------------------------------------------------------------------------
def parse_load(text):
    match = re.fullmatch(r"([^:]+):([^:]+)", text.strip())
    if not match:
        raise Failure(f"load {text!r} is not R:TERM")
    try:
        resistance = float(match.group(1))
    except ValueError:
        raise Failure(f"load {text!r}: {match.group(1)!r} is not a resistance") from None
    if not (math.isfinite(resistance) and resistance > 0):
        raise Failure(f"load {text!r}: the resistance must be positive and finite")
    term = match.group(2).lower()
    if term not in TERMS:
        raise Failure(f"load {text!r}: term {match.group(2)!r} is none of {', '.join(TERMS)}")
    return resistance, term


def parse_loads(texts):
    if texts is None or len(texts) != 2:
        raise Failure(f"exactly two loads are needed, {0 if texts is None else len(texts)} given")
    return [parse_load(text) for text in texts]


def term_voltage(term, vddio):
    return {"gnd": 0.0, "half": vddio / 2, "vddio": vddio}[term]


# ---------------------------------------------------------------------------
# traces
# ---------------------------------------------------------------------------
def check_axis(xs, ys, label):
    if len(xs) != len(ys) or len(xs) < 2:
        raise Failure(f"{label}: {len(xs)} abscissae against {len(ys)} values")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in list(xs) + list(ys)):
        raise Failure(f"{label}: a value is not a finite number")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise Failure(f"{label}: abscissae not strictly increasing")


def value_at(xs, ys, x):
    upper = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    share = (x - xs[upper - 1]) / (xs[upper] - xs[upper - 1])
    return ys[upper - 1] + share * (ys[upper] - ys[upper - 1])


# linear between samples; nothing is read beyond the ends
def interpolate(xs, ys, x, label="trace"):
    check_axis(xs, ys, label)
    if not (xs[0] <= x <= xs[-1]):
        raise Failure(f"{label}: {x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")
    return value_at(xs, ys, x)


# first crossing of level at or after start
def first_crossing(time, value, level, start, label="trace"):
    check_axis(time, value, label)
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        a, b = value[k - 1] - level, value[k] - level
        if time[k - 1] >= start and a == 0:
            return time[k - 1]
        if a * b < 0 or b == 0:
            at = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            if at >= start:
                return at
    raise Failure(f"{label} never crosses {level:.6g} after {start:.6g}")


# The difference of two piecewise-linear traces is linear between the knots
# of both, so its sign change on the merged time base is found exactly.
def trace_crossing(time_a, value_a, time_b, value_b, start, label="the two traces"):
    check_axis(time_a, value_a, label)
    check_axis(time_b, value_b, label)
    end = min(time_a[-1], time_b[-1])
    if not (max(time_a[0], time_b[0]) <= start < end):
        raise Failure(f"{label}: the start {start:.6g} lies outside their common span")
    knots = sorted({start} | {t for t in list(time_a) + list(time_b) if start < t <= end})
    difference = [value_at(time_a, value_a, t) - value_at(time_b, value_b, t) for t in knots]
    if difference[0] == 0:
        return start
    for k in range(1, len(knots)):
        a, b = difference[k - 1], difference[k]
        if a * b < 0 or b == 0:
            return knots[k - 1] + (knots[k] - knots[k - 1]) * a / (a - b)
    raise Failure(f"{label} never cross after {start:.6g}")


# ---------------------------------------------------------------------------
# model current
# ---------------------------------------------------------------------------
# As src/characterise/switching.cpp line 224 forms it: Ku times the pull-up
# table at VDDIO - V plus Kd times the pull-down table at V. Each table is
# the current into the segment's drains, both sides summed, driven less
# driver off (characterise.cpp lines 405-415); Vgd_s<N>_pd and _pu run from
# PAD to the drains, so their branch currents have the same sense, and
# switching.cpp line 80 fits Ku and Kd to their sum without a sign turned.
def model_current(ku, kd, pulldown, pullup, vddio, pad, label="segment"):
    up   = interpolate(pullup[0], pullup[1], vddio - pad, f"{label} pullup table")
    down = interpolate(pulldown[0], pulldown[1], pad, f"{label} pulldown table")
    return ku * up + kd * down


# ---------------------------------------------------------------------------
# netlist and deck
# ---------------------------------------------------------------------------
def subcircuits(netlist):
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current].append(words)
    return cells


# every Vgd_s<N>_pd and Vgd_s<N>_pu below the top cell, by ngspice's
# flattened branch name, grouped by segment and side
def drain_branches(netlist, cell, instance):
    cells = subcircuits(netlist)
    if cell.lower() not in cells:
        raise Failure(f"the drain netlist has no subcircuit {cell}")
    found = {}

    def walk(name, path):
        for words in cells[name]:
            element = words[0].lower()
            drain = re.fullmatch(r"vgd_(s\d)_(pd|pu)", element)
            if drain:
                sides = found.setdefault(drain.group(1), {side: [] for side in SIDES})
                sides[drain.group(2)].append(f"v.{path}.{element}#branch")
            elif element.startswith("x"):
                ports = [word for word in words[1:] if "=" not in word]
                if ports and ports[-1].lower() in cells:
                    walk(ports[-1].lower(), f"{path}.{element}")

    walk(cell.lower(), instance.lower())
    if not found:
        raise Failure(f"no Vgd drain source below {cell}")
    for segment, sides in found.items():
        for side in SIDES:
            if not sides[side]:
                raise Failure(f"segment {segment} has no Vgd_{segment}_{side} source")
    return dict(sorted(found.items()))


def supply(deck, name, node):
    match = re.search(rf"^{name}\s+{node}\s+0\s+dc\s+(\S+)\s*$", deck, re.MULTILINE)
    if not match:
        raise Failure(f"the fixture deck has no {name} line")
    try:
        return float(match.group(1))
    except ValueError:
        raise Failure(f"the fixture deck's {name} level {match.group(1)!r} is no number") from None


def falling_edge_control(vccd, resistance, v_term, step, branches):
    vectors = " ".join(["v(pad_n)", "v(data_n)"] + branches)
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 0 0 10n 1u 0
alter venable dc = {-vccd!r}
alter rforce = 1e12
alter rload = {resistance!r}
alter vterm dc = {v_term!r}
alter vdata dc = 0
alter @vedge[pulse] = [ 0 {-vccd!r} {EDGE_DELAY!r} {EDGE_TIME!r} {EDGE_TIME!r} 1 2 ]
save {vectors}
tran {step!r} {EDGE_DELAY + RUN_AFTER!r} 0 {step!r}
wrdata edge.txt {vectors}
.endc
"""


def falling_edge_deck(deck, vccd, resistance, v_term, step, branches):
    # the characterised deck keeps a comment line after its .end
    if deck.count("\n.end\n") != 1:
        raise Failure("the fixture deck holds no single .end line")
    control = falling_edge_control(vccd, resistance, v_term, step, branches)
    return deck.replace("\n.end\n", "\n" + control.lstrip("\n") + ".end\n", 1)


# columns of a wrdata file written with one time scale and vector names
def parse_wrdata(text, names):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise Failure(f"the run wrote {max(len(lines) - 1, 0)} rows")
    header = lines[0].split()
    wanted = ["time"] + list(names)
    if [word.lower() for word in header] != [name.lower() for name in wanted]:
        raise Failure(f"the run's columns {header[:4]}... are not {wanted[:4]}...")
    columns = {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise Failure(f"row {number} of the run is not numbers: {line[:80]!r}") from None
        if len(values) != len(wanted):
            raise Failure(f"row {number} of the run holds {len(values)} of {len(wanted)} columns")
        for name, value in zip(wanted, values):
            columns[name].append(value)
    return columns


# ---------------------------------------------------------------------------
# ngspice run
# ---------------------------------------------------------------------------
def run_falling_edge(deck, vccd, resistance, v_term, step, branches):
    text = falling_edge_deck(deck, vccd, resistance, v_term, step, branches)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=spe\n")
        Path(folder, "deck.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True)
        label = f"ngspice, {resistance:g} ohm to {v_term:g} V"
        if run.returncode != 0:
            raise Failure(f"{label} exited {run.returncode}: {(run.stdout + run.stderr)[-800:]}")
        written = Path(folder, "edge.txt")
        if not written.exists():
            raise Failure(f"{label} wrote no data: {(run.stdout + run.stderr)[-800:]}")
        columns = parse_wrdata(written.read_text(), ["v(pad_n)", "v(data_n)"] + branches)

    # the whole run, and its time zero
    end = EDGE_DELAY + RUN_AFTER
    if columns["time"][-1] < end * (1 - 1e-9):
        raise Failure(f"{label} stopped at {columns['time'][-1]:.6g} s of {end:.6g} s")
    time_zero = first_crossing(columns["time"], columns["v(data_n)"], vccd / 2, 0.0, "data_n")
    return {"time_zero": time_zero, "time": columns["time"], "pad": columns["v(pad_n)"],
            "data": columns["v(data_n)"], "branches": {name: columns[name] for name in branches}}


# ---------------------------------------------------------------------------
# characterisation files
# ---------------------------------------------------------------------------
def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise Failure(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise Failure(f"{path} is not readable JSON: {error}") from None


def field(data, path, *keys):
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise Failure(f"{path}: no key {'/'.join(keys[: depth + 1])}")
        data = data[key]
    return data


def numbers(data, path, *keys):
    values = field(data, path, *keys)
    finite = lambda v: isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
    if not isinstance(values, list) or not all(finite(v) for v in values):
        raise Failure(f"{path}: {'/'.join(keys)} is not a list of finite numbers")
    return values


def read_model(build, corner):
    folder    = Path(build) / "char" / corner
    switching = folder / f"{MODEL}.switching.json"
    tables    = folder / f"{MODEL}.json"
    functions = read_json(switching)
    result    = read_json(tables)
    segments  = field(functions, switching, "fall", "segments")
    if not isinstance(segments, dict) or not segments:
        raise Failure(f"{switching}: fall/segments names no segment")
    time  = numbers(functions, switching, "fall", "time")
    vddio = field(result, tables, "corner", "vddio")
    if not isinstance(vddio, (int, float)) or isinstance(vddio, bool):
        raise Failure(f"{tables}: corner/vddio is not a number")
    model = {"time": time, "vddio": vddio, "segments": {}}
    for segment in sorted(segments):
        entry = {}
        for name in ("ku", "kd"):
            entry[name] = numbers(functions, switching, "fall", "segments", segment, name)
            check_axis(time, entry[name], f"{switching}: fall {segment} {name}")
        for side in ("pulldown", "pullup"):
            voltage = numbers(result, tables, "segments", segment, side, "voltage")
            current = numbers(result, tables, "segments", segment, side, "current")
            check_axis(voltage, current, f"{tables}: {segment} {side}")
            entry[side] = (voltage, current)
        model["segments"][segment] = entry
    return model


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def load_name(load):
    return f"{load[0]:g}:{load[1]}"


# the characterised deck, its supplies and its drain sources
def read_fixture(build, corner):
    fixture = Path(build) / "run" / "char" / corner / "fixture.sp"
    try:
        deck = fixture.read_text()
    except FileNotFoundError:
        raise Failure(f"{fixture} is missing") from None
    vccd  = supply(deck, "Vvccd", "vccd_n")
    vddio = supply(deck, "Vvddio", "vddio_n")
    include = re.search(r"^\.include\s+(\S+\.drains\.spice)\s*$", deck, re.MULTILINE)
    instance = re.search(r"^(Xdut)\s.*\s(\S+)\s*$", deck, re.MULTILINE)
    if not include or not instance:
        raise Failure(f"{fixture} includes no drain netlist or has no Xdut line")
    try:
        netlist = Path(include.group(1)).read_text()
    except FileNotFoundError:
        raise Failure(f"{include.group(1)} is missing") from None
    drains   = drain_branches(netlist, instance.group(2), instance.group(1))
    branches = [name for sides in drains.values() for side in SIDES for name in sides[side]]
    return {"deck": deck, "vccd": vccd, "vddio": vddio, "drains": drains, "branches": branches}


def measure(build, corner, loads, step):
    if not (math.isfinite(step) and step > 0):
        raise Failure(f"step {step!r} is not a positive time")
    fixture = read_fixture(build, corner)
    deck, vccd, vddio = fixture["deck"], fixture["vccd"], fixture["vddio"]
    drains, branches  = fixture["drains"], fixture["branches"]

    model   = read_model(build, corner)
    missing = [segment for segment in model["segments"] if segment not in drains]
    if missing:
        raise Failure(f"segments {', '.join(missing)} have no drain sources in the netlist")
    if not math.isclose(model["vddio"], vddio, rel_tol=1e-9):
        raise Failure(f"VDDIO is {vddio} V in the deck and {model['vddio']} V in the tables")

    # two runs at a time
    def edge_into(load):
        return run_falling_edge(deck, vccd, load[0], term_voltage(load[1], vddio), step, branches)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(edge_into, loads))

    shifted = [[t - run["time_zero"] for t in run["time"]] for run in runs]
    at = trace_crossing(shifted[0], runs[0]["pad"], shifted[1], runs[1]["pad"], HOLD_OFF,
                        "the two PAD traces")
    pads = [interpolate(time, run["pad"], at, "PAD") for time, run in zip(shifted, runs)]
    level = (pads[0] + pads[1]) / 2

    if not (model["time"][0] <= at <= model["time"][-1]):
        raise Failure(f"t* = {at:.6g} s lies outside the switching functions' "
                      f"{model['time'][0]:.6g} to {model['time'][-1]:.6g} s")
    expected = {}
    for segment, entry in model["segments"].items():
        ku = interpolate(model["time"], entry["ku"], at, f"{segment} ku")
        kd = interpolate(model["time"], entry["kd"], at, f"{segment} kd")
        expected[segment] = model_current(ku, kd, entry["pulldown"], entry["pullup"], vddio, level,
                                          segment)

    rows = []
    for load, time, run in zip(loads, shifted, runs):
        for segment, sides in drains.items():
            current = {side: sum(interpolate(time, run["branches"][name], at, name)
                                 for name in sides[side]) for side in SIDES}
            rows.append({"load": load_name(load), "segment": segment,
                         "pulldown": current["pd"], "pullup": current["pu"],
                         "drain_total": current["pd"] + current["pu"],
                         "model": expected.get(segment)})
    return {"corner": corner, "step": step, "vccd": vccd, "vddio": vddio,
            "loads": [{"load": load_name(load), "r_load": load[0], "term": load[1],
                       "v_term": term_voltage(load[1], vddio), "time_zero": run["time_zero"]}
                      for load, run in zip(loads, runs)],
            "t_star": at, "v_star": level, "pad_at_t_star": pads, "rows": rows}


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def report(result):
    lines = [f"corner {result['corner']}, falling edge, step {result['step'] * 1e12:g} ps",
             f"t* = {result['t_star'] * 1e9:.4f} ns after the OUT edge, "
             f"V* = {result['v_star']:.4f} V"]
    for load in result["loads"]:
        lines.append(f"  {load['load']:<12} {load['r_load']:g} ohm to {load['v_term']:g} V, "
                     f"time zero {load['time_zero'] * 1e9:.4f} ns")
    lines.append("")
    lines.append(f"{'load':<12} {'segment':<8} {'pull-down':>10} {'pull-up':>10} "
                 f"{'drains':>10} {'K*I model':>10}   mA")
    for row in result["rows"]:
        model = "-" if row["model"] is None else f"{row['model'] * 1e3:10.3f}"
        lines.append(f"{row['load']:<12} {row['segment']:<8} {row['pulldown'] * 1e3:10.3f} "
                     f"{row['pullup'] * 1e3:10.3f} {row['drain_total'] * 1e3:10.3f} {model:>10}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Segment drain currents on the falling edge "
                                                 "into two loads against the model's K(t)*I(V).")
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--load", action="append", help="R:TERM, TERM one of gnd, half, vddio")
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--json", type=Path)
    args = parser.parse_args(argv)
    try:
        loads  = parse_loads(args.load)
        result = measure(args.build, args.corner, loads, args.step)
    except Failure as error:
        print(f"segment_currents.py: {error}", file=sys.stderr)
        return 1
    print(report(result))
    if args.json:
        args.json.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
