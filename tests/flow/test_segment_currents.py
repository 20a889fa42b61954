# ---------------------------------------------------------------------------
# test_segment_currents.py  segment drain currents and their model current
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("GADRIVE_BUILD", ROOT / "build"))

sys.path.insert(0, str(ROOT / "tools"))
import segment_currents as currents  # noqa: E402
from segment_currents import Failure  # noqa: E402


# ---------------------------------------------------------------------------
# interpolation
# ---------------------------------------------------------------------------
def test_interpolation_between_samples():
    xs, ys = [0.0, 1.0, 3.0], [0.0, 2.0, 3.0]
    assert currents.interpolate(xs, ys, 0.5) == pytest.approx(1.0)
    assert currents.interpolate(xs, ys, 2.0) == pytest.approx(2.5)
    assert currents.interpolate(xs, ys, 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("x", [-0.1, 3.01])
def test_interpolation_outside_fails(x):
    with pytest.raises(Failure):
        currents.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], x)


# ---------------------------------------------------------------------------
# crossing of two traces
# ---------------------------------------------------------------------------
# rising 1 V/s against falling 1 V/s from 3 V, on different time bases
RISING  = ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0])
FALLING = ([0.0, 0.7, 3.0], [3.0, 2.3, 0.0])


def test_traces_cross():
    assert currents.trace_crossing(*RISING, *FALLING, 0.2) == pytest.approx(1.5)


def test_traces_cross_swapped():
    assert currents.trace_crossing(*FALLING, *RISING, 0.2) == pytest.approx(1.5)


def test_traces_that_never_cross_fail():
    with pytest.raises(Failure):
        currents.trace_crossing(*RISING, RISING[0], [v + 1.0 for v in RISING[1]], 0.2)


def test_first_of_two_crossings():
    zigzag, level = ([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 2.0]), ([0.0, 3.0], [1.0, 1.0])
    assert currents.trace_crossing(*zigzag, *level, 0.2) == pytest.approx(0.5)
    assert currents.trace_crossing(*zigzag, *level, 0.6) == pytest.approx(1.5)


# ---------------------------------------------------------------------------
# model current
# ---------------------------------------------------------------------------
PULLDOWN = ([0.0, 1.0, 2.0], [0.0, 0.010, 0.016])
PULLUP   = ([0.0, 1.0, 2.0, 3.0], [0.0, -0.004, -0.007, -0.009])


def test_model_current_by_hand():
    # PAD 1.25 V, VDDIO 3 V: pull-down at 1.25 V = 0.010 + 0.25 * 0.006 = 0.0115,
    # pull-up at 1.75 V = -0.004 + 0.75 * -0.003 = -0.00625;
    # Ku 0.2, Kd 0.8: 0.2 * -0.00625 + 0.8 * 0.0115 = -0.00125 + 0.0092 = 0.00795
    assert currents.model_current(0.2, 0.8, PULLDOWN, PULLUP, 3.0, 1.25) == pytest.approx(0.00795)
    # Ku 0.8, Kd 0.2: 0.8 * -0.00625 + 0.2 * 0.0115 = -0.005 + 0.0023 = -0.0027
    assert currents.model_current(0.8, 0.2, PULLDOWN, PULLUP, 3.0, 1.25) == pytest.approx(-0.0027)


@pytest.mark.parametrize("pad", [1.0 - 1e-9, 1.0, 1.0 + 1e-9])
def test_model_current_either_side_of_a_row(pad):
    # PAD 1 V sits on a row of both tables (pull-up at 2 V), so the interval
    # is picked there: 0.2 * -0.007 + 0.8 * 0.010 = -0.0014 + 0.008 = 0.0066
    assert currents.model_current(0.2, 0.8, PULLDOWN, PULLUP, 3.0, pad) == \
        pytest.approx(0.0066, abs=1e-10)


def test_model_current_outside_a_table_fails():
    with pytest.raises(Failure):
        currents.model_current(0.2, 0.8, PULLDOWN, PULLUP, 3.0, 2.5)


# ---------------------------------------------------------------------------
# loads
# ---------------------------------------------------------------------------
def test_load_parses():
    assert currents.parse_load("20:half") == (20.0, "half")
    assert currents.term_voltage("half", 3.3) == pytest.approx(1.65)


@pytest.mark.parametrize("text", ["20ohm:half", "20-half", "20:", "20", "20:vcc", "0:half",
                                  "-50:gnd"])
def test_bad_load_fails(text):
    with pytest.raises(Failure):
        currents.parse_load(text)


def test_three_loads_fail():
    with pytest.raises(Failure):
        currents.parse_loads(["20:half", "100:vddio", "50:gnd"])
    assert currents.main(["--build", str(BUILD), "--corner", "tt", "--load", "20:half",
                          "--load", "100:vddio", "--load", "50:gnd"]) != 0


# ---------------------------------------------------------------------------
# second simulation
# ---------------------------------------------------------------------------
# s3's pull-down drain current 6 ns after the OUT edge into 50 ohm to VDDIO,
# the tool's run against the characterisation's, each from its own time zero
def test_run_matches_the_characterised_edge():
    fixture = currents.read_fixture(BUILD, "tt")
    wave = currents.read_json(BUILD / "char" / "tt" / f"{currents.MODEL}.fall_vddio.wave.json")
    fixture_load = (wave["r_load"], wave["v_term"])
    assert fixture_load == (50.0, fixture["vddio"]), fixture_load

    run = currents.run_falling_edge(fixture["deck"], fixture["vccd"], 50.0, fixture["vddio"], 5e-12,
                                    fixture["branches"])
    at = 6e-9
    simulated = sum(currents.interpolate(run["time"], run["branches"][name], run["time_zero"] + at)
                    for name in fixture["drains"]["s3"]["pd"])
    characterised = currents.interpolate(wave["time"], wave["segments"]["s3"]["pulldown"],
                                         wave["time_zero"] + at)
    print(f"s3 pull-down at 6 ns: run {simulated * 1e3:.4f} mA, characterised "
          f"{characterised * 1e3:.4f} mA, time zeros {run['time_zero'] * 1e9:.4f} ns and "
          f"{wave['time_zero'] * 1e9:.4f} ns")
    assert abs(characterised) > 1e-3, characterised
    assert abs(simulated - characterised) <= 0.02 * abs(characterised), (simulated, characterised)
