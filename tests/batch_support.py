# ---------------------------------------------------------------------------
# batch_support.py  batch ngspice runs and crossings shared by the flow tests
# ---------------------------------------------------------------------------
import subprocess
import tempfile
from pathlib import Path


# a deck run by batch ngspice in a folder of its own: its output, and the
# text of the file its wrdata wrote when one is named
def batch_ngspice(deck, written=None):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=spe\n")
        Path(folder, "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        return run.stdout, Path(folder, written).read_text() if written else None


# first crossing of level after start, by straight lines between samples
def crossing(time, value, level, start):
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        a, b = value[k - 1] - level, value[k] - level
        if a == 0 or a * b < 0 or b == 0:
            return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b) if a != b else time[k]
    raise AssertionError(f"level {level} never crossed")
