# -----------------------------------------------------------------------------
# test_peers.py  peer-parser check on the hand-written pad file
# -----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
SCRIPT  = ROOT / "src" / "ibis" / "peers.py"
CASES   = ROOT / "tests" / "cases" / "peers"
GOOD    = CASES / "peer_pad.ibs"
GARBLED = CASES / "peer_pad_garbled.ibs"
OWN     = CASES / "peer_pad.json"


def run_peers(ibis_path, *options, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(ibis_path), *options],
                            capture_output=True, text=True, env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result, figures


def write_own(tmp_path, change):
    dump = json.loads(OWN.read_text())
    change(dump["models"][0])
    path = tmp_path / "own.json"
    path.write_text(json.dumps(dump))
    return path


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def test_good_file_agrees():
    result, figures = run_peers(GOOD, "--own-json", str(OWN))
    assert result.returncode == 0, result.stderr
    assert figures["peers_pyibisami_parsed"] == 1
    assert figures["peers_ecdtools_parsed"]  == 1
    assert figures["peers_values_compared"]  == 76
    assert figures["peers_value_mismatches"] == 0
    assert figures["peers_values_missing"]   == 0
    assert result.stderr == ""


def test_own_command_gets_file_path(tmp_path):
    # echo the dump only when the appended argument is the IBIS file
    echo = tmp_path / "echo_own.py"
    echo.write_text("import sys\n"
                    "assert sys.argv[1].endswith('peer_pad.ibs')\n"
                    f"sys.stdout.write(open({str(OWN)!r}).read())\n")
    command = f"{sys.executable} {echo}"
    result, figures = run_peers(GOOD, "--own-command", command)
    assert result.returncode == 0, result.stderr
    assert figures["peers_value_mismatches"] == 0


def test_own_command_failure_fails():
    result, figures = run_peers(GOOD, "--own-command", f"{sys.executable} -c 'raise SystemExit(3)'")
    assert result.returncode != 0
    assert figures["peers_values_compared"] == 0
    assert "own:" in result.stderr


# -----------------------------------------------------------------------------
# Disagreement
# -----------------------------------------------------------------------------

# one unit in the sixth significant digit
SIXTH_DIGIT_CHANGES = {
    "c_comp typ":            lambda model: model["c_comp"].__setitem__(0, 4.52346e-12),
    "gnd_clamp middle typ":  lambda model: model["gnd_clamp"]["typ"].__setitem__(2, -1.23457e-6),
    "pullup last max":       lambda model: model["pullup"]["max"].__setitem__(4, -0.0732108),
}


@pytest.mark.parametrize("change", SIXTH_DIGIT_CHANGES.values(), ids=SIXTH_DIGIT_CHANGES.keys())
def test_changed_value_is_one_mismatch(tmp_path, change):
    result, figures = run_peers(GOOD, "--own-json", str(write_own(tmp_path, change)))
    assert result.returncode != 0
    assert figures["peers_value_mismatches"] == 1
    assert figures["peers_values_missing"]   == 0
    assert "mismatch" in result.stderr


def test_null_value_is_missing(tmp_path):
    own = write_own(tmp_path, lambda model: model["pulldown"]["min"].__setitem__(0, None))
    result, figures = run_peers(GOOD, "--own-json", str(own))
    assert result.returncode != 0
    assert figures["peers_values_missing"]   == 1
    assert figures["peers_value_mismatches"] == 0


def test_garbled_file_fails():
    result, figures = run_peers(GARBLED, "--own-json", str(OWN))
    assert result.returncode != 0
    assert figures["peers_ecdtools_parsed"] == 0
    assert "ecdtools: refused" in result.stderr


# -----------------------------------------------------------------------------
# Missing peer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("package, figure", [("pyibisami", "peers_pyibisami_parsed"),
                                             ("ecdtools",  "peers_ecdtools_parsed")])
def test_missing_peer_fails(tmp_path, package, figure):
    # a package on PYTHONPATH shadows the installed one
    shadow = tmp_path / package
    shadow.mkdir()
    (shadow / "__init__.py").write_text("raise ImportError('shadowed for test')\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))

    result, figures = run_peers(GOOD, "--own-json", str(OWN), environment=environment)
    assert result.returncode != 0
    assert figures[figure] == 0
    assert "cannot import" in result.stderr


def test_na_column_on_both_sides_agrees(tmp_path):
    # the max column of [Pulldown] written as NA, and NA in the own dump
    text = GOOD.read_text().replace("-98.7654m       -71.2345m       -131.234m",
                                    "-98.7654m       -71.2345m       NA")
    ibis = tmp_path / "peer_pad.ibs"
    ibis.write_text(text)
    own = write_own(tmp_path, lambda model: model["pulldown"]["max"].__setitem__(0, None))
    result, figures = run_peers(ibis, "--own-json", str(own))
    assert result.returncode == 0, result.stderr
    assert figures["peers_value_mismatches"] == 0
    assert figures["peers_values_missing"]   == 0


def test_na_on_one_side_is_missing(tmp_path):
    text = GOOD.read_text().replace("-98.7654m       -71.2345m       -131.234m",
                                    "-98.7654m       -71.2345m       NA")
    ibis = tmp_path / "peer_pad.ibs"
    ibis.write_text(text)
    result, figures = run_peers(ibis, "--own-json", str(OWN))
    assert result.returncode != 0
    assert figures["peers_values_missing"] == 1
