# ---------------------------------------------------------------------------
# test_pending_modes.py  every traced group characterised or pending
# ---------------------------------------------------------------------------
import json
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
BUILD   = ROOT / "build"
PENDING = ROOT / "signoff" / "pending"
PREFIX  = "gadrive:mode:"


def modes_groups():
    return json.loads((BUILD / "trace" / "modes.json").read_text())["groups"]


# the groups that stand as their own model: a member merged into its set's
# first member (gadrive merge) is that first member's model
def traced_groups():
    return [group["name"] for group in modes_groups() if "merged_into" not in group]


def pending_groups():
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()]
    return [key[len(PREFIX):] for key in keys if key.startswith(PREFIX)]


def characterised(name):
    return all((BUILD / "char" / corner / f"{name}.json").exists() for corner in ("tt", "ss", "ff"))


def test_every_group_is_characterised_or_pending():
    pending = set(pending_groups())
    missing = [name for name in traced_groups() if not characterised(name) and name not in pending]
    assert not missing, f"groups neither characterised nor in signoff/pending: {missing}"


def test_no_pending_row_names_a_characterised_or_unknown_group():
    groups = set(traced_groups())
    stale  = [name for name in pending_groups() if name not in groups or characterised(name)]
    assert not stale, f"rows of signoff/pending that name no open group: {stale}"


# a pending group with merged members names each of them in its row
def test_pending_rows_name_their_merged_members():
    rows = {line.split()[0][len(PREFIX):]: line for line in PENDING.read_text().splitlines()
            if line.startswith(PREFIX)}
    unnamed = [(group["name"], member["name"]) for group in modes_groups()
               if group["name"] in rows for member in group.get("members", [])
               if member["name"] not in rows[group["name"]].split(None, 1)[1]]
    assert not unnamed, f"pending rows that do not name their merged members: {unnamed}"
