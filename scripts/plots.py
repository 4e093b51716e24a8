"""Datasheet plots from the runs of make plots"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchgen import READ_WAVES, edge_ns  # noqa: E402
from snm import Q_OF_QB, QB_OF_Q, read_curve  # noqa: E402

# Read of 0 (cycle 4) and read of 1 (cycle 6) of the read bench
WINDOWS_NS = [(edge_ns(4, 5.0) - 0.5, edge_ns(4, 5.0) + 3.5),
              (edge_ns(6, 5.0) - 0.5, edge_ns(6, 5.0) + 3.5)]
LABELS = ["CLK", "RWL15", "RBL", "VREF", "SA_EN", "SA_OUT15", "Q_EN", "Q15"]
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def one_folder(pattern):
    folders = sorted(RUNS.glob(pattern))
    if len(folders) != 1:
        raise SystemExit(f"{pattern}: {len(folders)} run folders, one expected")
    return folders[0]


def read_waveform(output):
    """Extracted read of 0 and of 1, one panel each"""
    path = one_folder("plots_read/spec/read_waves/tt") / "read_waves.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(READ_WAVES):
        raise SystemExit(f"{path}: {table.shape[1]} columns, {2 * len(READ_WAVES)} expected")
    time_ns = table[:, 0] * 1e9
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axis, (start, stop), title in zip(axes, WINDOWS_NS, ["read of 0", "read of 1"]):
        inside = (time_ns >= start) & (time_ns <= stop)
        for column, label in enumerate(LABELS):
            axis.plot(time_ns[inside] - start - 0.5, table[inside, 2 * column + 1], label=label,
                      linewidth=1.0, linestyle="--" if label == "VREF" else "-")
        axis.set_title(title)
        axis.set_xlabel("time from the CLK edge at the source (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle("Read of the critical cell, tt, 1.2 V, 27 C (extracted column)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output.relative_to(ROOT)}")


def butterfly(output):
    """Hold butterflies of every mismatch sample at ff, 1.08 V"""
    folders = sorted(RUNS.glob("plots_snm/spec/snm/ff*"))
    if not folders:
        raise SystemExit("plots_snm: no snm runs")
    figure, axis = pyplot.subplots(figsize=(4.5, 4.5))
    for folder in folders:
        q, qb = read_curve(folder / QB_OF_Q)
        qb_in, q_out = read_curve(folder / Q_OF_QB)
        axis.plot(q, qb, color="tab:blue", linewidth=0.5, alpha=0.6)
        axis.plot(q_out, qb_in, color="tab:red", linewidth=0.5, alpha=0.6)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.set_title(f"Hold butterfly, ff, 1.08 V, {len(folders)} mismatch samples\n(schematic)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output.relative_to(ROOT)}")


def offset_spread(output):
    """Amplifier offset of every mismatch sample at ss, 1.08 V"""
    offsets = []
    for log in sorted(RUNS.glob("plots_offset/spec/offset/ss*/post.log")):
        found = OFFSET.findall(log.read_text())
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} offset figures, one expected")
        offsets.append(float(found[0]))
    if len(offsets) < 2:
        raise SystemExit("plots_offset: fewer than two offset runs")
    sigma = numpy.std(offsets, ddof=1)
    figure, axis = pyplot.subplots(figsize=(5, 3.5))
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="black")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"PFOS offset, ss, 1.08 V, {len(offsets)} mismatch samples\n"
                   f"sigma {sigma:.1f} mV (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output.relative_to(ROOT)}")


def main():
    read_waveform(DOC / "read_waveform.png")
    butterfly(DOC / "butterfly.png")
    offset_spread(DOC / "offset_spread.png")


if __name__ == "__main__":
    main()
