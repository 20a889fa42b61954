# ---------------------------------------------------------------------------
# test_temperature_figure.py  one current of the temperature check against a
# direct batch run
# ---------------------------------------------------------------------------
# Runs after `signoff run`, whose temperatures bench writes
# build/temperatures/check_ss.json and keeps its reference deck in its run
# folder. The bench sets each temperature by option temp on a loaded deck;
# the direct run reads the deck afresh with a .temp line of its own.
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from batch_support import batch_ngspice  # noqa: E402

ROOT  = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
GROUP = "gpiov2_dm6_fast"


def check_currents(corner):
    check = json.loads((BUILD / "temperatures" / f"check_{corner}.json").read_text())
    rows = [row for row in check["corners"] if row["corner"] == corner]
    assert len(rows) == 1, f"{corner} is not in check_{corner}.json once"
    sides = {side["side"]: side["current"] for side in rows[0]["currents"]
             if side["group"] == GROUP}
    assert set(sides) == {"pulldown", "pullup"}, sides.keys()
    return sides


# The pull-down's current at 0.4 V with OUT low at 124 C, 1 C inside the
# configured 125 C at ss, against an operating point of the same deck read
# at .temp 124 in batch ngspice. The current moves about 0.3% a degree there,
# so the 0.1% allowed catches a point read 1 C away, and a 10 C shift by far.
def test_pulldown_at_124_matches_a_direct_operating_point():
    current = check_currents("ss")["pulldown"]
    figure, configured = current["124"], current["125"]
    assert abs(figure - configured) > 0.002 * figure, (figure, configured)

    deck_path = BUILD / "temperatures" / "ss" / f"run-{GROUP}" / "reference.sp"
    deck = deck_path.read_text()
    include = re.search(r"^\.include\s+(\S+)\s*$", deck, re.MULTILINE)
    assert include, f"{deck_path}: no header include"
    header = Path(include.group(1)).read_text()
    header = "\n".join(line for line in header.split("\n")
                       if not line.lower().startswith(".temp"))
    assert not re.search(r"^\.temp", deck, re.MULTILINE | re.IGNORECASE), "deck sets .temp"
    deck = deck.replace(include.group(0), header + "\n.temp 124", 1)
    control = """
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter rforce = 1e-6
alter rload = 1e12
alter vpad dc = 0.4
op
print i(vsense)
.endc
"""
    assert "\n.end\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    output, _ = batch_ngspice(deck)
    found = re.search(r"^i\(vsense\)\s*=\s*(\S+)", output, re.MULTILINE)
    assert found, output[-2000:]
    direct = float(found.group(1))
    assert abs(direct - figure) <= 0.001 * direct, (direct, figure)
