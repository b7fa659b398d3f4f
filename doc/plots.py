"""Makes the datasheet's plots from a sign-off run's folders (build/signoff/...); needs matplotlib."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402


def tuning_curves(run_dir, out):
    tables = json.loads((run_dir / "tables.json").read_text())
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for tap, curve in sorted(tables["fine_ps"].items(), key=lambda item: int(item[0])):
        axis.plot(range(len(curve)), curve, label=f"tap {tap}")
    axis.axvline(loop_model.WALK_FINE, color="grey", linestyle=":", label="walk code")
    axis.set_xlabel("fine code")
    axis.set_ylabel("segment delay (ps)")
    axis.set_title(f"Segment delay settled at 800 MHz, schematic, {run_dir.name}", fontsize=10)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(run_dir, out):
    runs = json.loads((run_dir / "step_run.json").read_text())
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    styles = {"transistor": {"color": "tab:blue"}, "model": {"color": "tab:orange", "linestyle": "--"}}
    # the model's records are placed on the transistor run's logic cycles, the
    # cycles that the agreement figure compares
    times = [record["time_ns"] for record in runs["transistor"]]
    for name, records in (("transistor", runs["transistor"]), ("model", runs["model"][:len(runs["transistor"])])):
        axis.step(times, [record["fine"] for record in records], where="post", label=f"master, {name}",
                  **styles[name])
        axis.step(times, [record["slave"] for record in records], where="post", label=f"slave, {name}",
                  alpha=0.5, **styles[name])
    records = runs["transistor"]
    locked = [record["time_ns"] for record in records if record["locked"]]
    if locked:
        axis.axvspan(locked[0], records[-1]["time_ns"], color="grey", alpha=0.2, label="locked, transistors")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("fine code")
    axis.set_title(f"Step of five codes, 800 MHz, tt, schematic ({run_dir.name})", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "macrostrobe" / "spec"
    tuning_curves(build / "model" / "tt", ROOT / "doc" / "tuning_curves.png")
    lock_transient(build / "loop" / "tt", ROOT / "doc" / "lock_transient.png")
