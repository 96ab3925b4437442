import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOTE = "made by benches/plots.py from the loop bench's summary.json"


def tuning(record, out):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    measured = record["coarse"] + record["aim"]
    bands = sorted({band for band, _, _ in measured})
    for band in bands:
        points = sorted((fine, freq) for b, fine, freq in measured if b == band)
        axis.plot([p[0] for p in points], [p[1] / 1e9 for p in points], "o-", label=f"band {band}")
    local = record.get("local", [])
    if local:
        axis.plot([p[1] for p in local], [p[2] / 1e9 for p in local], "k+", label="near 4 GHz")
    axis.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning, {record['corner']} (schematic)", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def lock(record, out):
    errors = record["settle_e_ui"]
    transistor = record.get("transistor_e_ui", [])
    figure, axes = plt.subplots(1, 2 if transistor else 1, figsize=(8 if transistor else 5, 3.4), dpi=110,
                                squeeze=False)
    axis = axes[0][0]
    axis.plot(range(len(errors)), errors, ".-", lw=0.8, label="settling run")
    model = record.get("model_e_ui")
    if model:
        # both responses run to the end of the settling run
        start = len(errors) - len(model)
        axis.plot(range(start, len(errors)), model, "-", lw=0.8, color="k", label="model")
    for level in (0.25, -0.25):
        axis.axhline(level, color="0.5", ls="--", lw=0.8)
    axis.axvline(record["step_cycle"], color="r", lw=0.8, label="FCW 16 to 16.25")
    axis.set_xlabel("reference cycle after the loop closed")
    axis.set_ylabel("phase error e (UI)")
    axis.set_title(f"Lock at 10 MHz setting, {record['corner']} (settling run)", fontsize=10)
    axis.legend(fontsize=7)
    if transistor:
        axis = axes[0][1]
        axis.plot(range(len(transistor)), transistor, ".-", lw=0.8)
        axis.axhline(0, color="0.5", lw=0.8)
        axis.set_xlabel("reference cycle")
        axis.set_ylabel("phase error on the waveform (UI)")
        axis.set_title(f"Ten cycles of the whole top, {record['corner']} (schematic)", fontsize=10)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py LOOP_RUN_FOLDER", file=sys.stderr)
        return 2
    record = json.loads((Path(argv[1]) / "summary.json").read_text())
    folder = ROOT / "doc" / "img"
    folder.mkdir(parents=True, exist_ok=True)
    tuning(record, folder / f"ring_tuning_{record['corner']}.png")
    lock(record, folder / f"lock_{record['corner']}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
