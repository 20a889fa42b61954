# ---------------------------------------------------------------------------
# test_merge_figure.py  one merge figure against a direct batch run
# ---------------------------------------------------------------------------
# Runs after `signoff run`, whose merge bench writes build/trace/merges.json
# and keeps the member's reference deck in its run folder.
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from batch_support import batch_ngspice, crossing  # noqa: E402

ROOT   = Path(__file__).resolve().parents[2]
BUILD  = ROOT / "build"
MEMBER = "gpiov2_dm6_analog_en_fast"


def decision():
    merges = json.loads((BUILD / "trace" / "merges.json").read_text())
    found = [d for d in merges["decisions"] if d["member"] == MEMBER]
    assert len(found) == 1, f"{MEMBER} is not decided once in merges.json"
    return found[0]


# The member's 50% falling crossing into 50 ohm to VDDIO at tt, as the merge
# check recorded it, against a transient of the same deck in batch ngspice
# with a 50 ps step for 16 ns. The rising and falling 50% crossings into that
# fixture differ by far more than the 2% allowed, so a swapped edge fails.
def test_falling_half_crossing_matches_a_direct_run():
    record = decision()["member_runs"]["tt"]
    figure = record["figures"]["crossings"]["fall_vddio_50"]
    rising = record["figures"]["crossings"]["rise_vddio_50"]
    assert abs(rising - figure) > 0.04 * figure, (rising, figure)
    low, high = record["fixture_levels"][0][1], record["fixture_levels"][1][1]
    deck = (Path(record["deck_folder"]) / "reference.sp").read_text()
    vccd = float(re.search(r"^Vvccd\s+vccd_n\s+0\s+dc\s+(\S+)", deck, re.MULTILINE).group(1))
    vddio = float(re.search(r"^Vvddio\s+vddio_n\s+0\s+dc\s+(\S+)", deck, re.MULTILINE).group(1))
    control = f"""
.control
set num_threads=1
optran 1 0 0 10n 1u 0
alter rforce = 1e12
alter rload = 50
alter vterm dc = {vddio!r}
alter venable dc = {-vccd!r}
alter vdata dc = 0
alter @vedge[pulse] = [ 0 {-vccd!r} 1n 100p 100p 1 2 ]
tran 50p 16n 0 50p
wrdata fall.txt v(pad_n) v(data_n)
.endc
"""
    assert "\n.end\n" in deck
    deck = deck.replace("\n.end\n", "\n" + control + ".end\n", 1)
    _, written = batch_ngspice(deck, "fall.txt")
    rows = [list(map(float, line.split())) for line in written.split("\n") if line.strip()]
    time = [row[0] for row in rows]
    pad = [row[1] for row in rows]
    data = [row[3] for row in rows]
    time_zero = crossing(time, data, 0.5 * vccd, 0.0)
    direct = crossing(time, pad, high + 0.5 * (low - high), time_zero) - time_zero
    assert abs(direct - figure) <= 0.02 * direct, (direct, figure)
