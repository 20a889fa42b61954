#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py  edge playback plots and worst-error table
# ---------------------------------------------------------------------------
"""Reads build/edges/<corner>/<model>.json and .traces.json, as gadrive
edges writes them, and writes build/report/<corner>/<model>/<load>.png and
build/report/edges.md."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


def fail(message):
    print(f"report: {message}", file=sys.stderr)
    sys.exit(1)


def plot(load, traces, worst, path):
    figure, axes = plt.subplots(figsize=(7, 4))
    reference = traces["reference"]
    axes.plot([t * 1e9 for t in reference["time"]], reference["v"], color="black",
              label="transistor pad")
    for form, style in (("staged", "-"), ("single_stage", "--")):
        if form in traces:
            axes.plot([t * 1e9 for t in traces[form]["time"]], traces[form]["v"], style,
                      label=form.replace("_", " ") + f" (worst {worst.get(form, float('nan')):.2f})")
    end = reference["time"][-1] * 1e9
    axes.set_xlim(0, min(end, 40))
    axes.set_xlabel("time from the OUT edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(load)
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--model", default="gpiov2_dm6_fast")
    args = parser.parse_args()
    build = Path(args.build)

    lines = ["# Edge playback: worst crossing errors", "",
             "Ratio of the crossing error to max(5% of its time from the OUT edge, 2 ps), "
             "worst over the 20, 50 and 80% crossings of each load, from `gadrive edges` "
             "on the reference that signoff handed it.", "",
             "| corner | load | staged | single stage | reference netlist |", "|---|---|---|---|---|"]
    plots = 0
    for corner in CORNERS:
        result_path = build / "edges" / corner / f"{args.model}.json"
        traces_path = build / "edges" / corner / f"{args.model}.traces.json"
        for path in (result_path, traces_path):
            if not path.exists():
                fail(f"{path} is missing; run the edges bench at {corner} first")
        try:
            result = json.loads(result_path.read_text())
            traces = json.loads(traces_path.read_text())
        except json.JSONDecodeError as error:
            fail(f"{result_path.parent}: {error}")
        worst = {}
        for row in result["rows"]:
            key = (row["load"], row["form"])
            worst[key] = max(worst.get(key, 0.0), row["ratio"])
        loads = sorted({load for load, _ in worst})
        if not loads:
            fail(f"{result_path} holds no crossing")
        for load in loads:
            if load not in traces:
                fail(f"{traces_path} has no traces of {load}")
            by_form = {form: worst[(load, form)] for form in ("staged", "single_stage")
                       if (load, form) in worst}
            plot(f"{args.model} {corner} {load}", traces[load], by_form,
                 build / "report" / corner / args.model / f"{load}.png")
            plots += 1
            lines.append(f"| {corner} | {load} | {by_form.get('staged', float('nan')):.3f} | "
                         f"{by_form.get('single_stage', float('nan')):.3f} | "
                         f"{result['reference_netlist']} |")
    out = build / "report" / "edges.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"report: {plots} plots and {out}")


if __name__ == "__main__":
    main()
