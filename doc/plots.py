"""Makes the datasheet's plots from a sign-off run's folders (build/signoff/...)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402
import transistor_loop  # noqa: E402


def tuning_curves(run_dir, out):
    tables = json.loads((run_dir / "tables.json").read_text())
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for tap, curve in sorted(tables["fine_ps"].items(), key=lambda item: int(item[0])):
        axis.plot(range(len(curve)), curve, label=f"tap {tap}")
    axis.axvline(loop_model.WALK_FINE, color="grey", linestyle=":", label="walk code")
    axis.set_xlabel("fine code")
    axis.set_ylabel("segment delay (ps)")
    axis.set_title(f"Segment delay, schematic, {run_dir.name}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(run_dir, out):
    records = transistor_loop.parse_trace((run_dir / "loop.log").read_text())
    times = [record["time_ns"] for record in records]
    codes = [record["fine"] for record in records]
    locked = [record["locked"] for record in records]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.step(times, codes, where="post", label="fine code")
    ends = times[1:] + [times[-1] + 20]
    spans = [(start, end) for start, end, flag in zip(times, ends, locked) if flag]
    for index, (start, end) in enumerate(spans):
        axis.axvspan(start, end, color="grey", alpha=0.25, label="locked" if index == 0 else None)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("fine code")
    axis.set_title(f"Transistor loop from force, 800 MHz, tt, schematic ({run_dir.name})")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "macrostrobe" / "spec"
    tuning_curves(build / "model" / "tt", ROOT / "doc" / "tuning_curves.png")
    lock_transient(build / "loop" / "tt", ROOT / "doc" / "lock_transient.png")
