"""Plot the band ends that one ring bench run measured: each band's range over vctrl 0.5 to 1.3 V.

    python3 scripts/plot_bands.py RING_RUN_FOLDER TITLE OUTPUT.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder, title, output = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    text = (folder / "ring_bands.log").read_text()
    ranges = {}
    for label, code, vctrl, frequency in re.findall(r"(?m)^ring_point (f\d+) (\d+) (\S+) (\S+)", text):
        if float(vctrl) in (0.5, 1.3):
            ranges.setdefault((label, int(code)), {})[float(vctrl)] = float(frequency)
    if not ranges:
        raise SystemExit(f"{folder}: no band ends found")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for (label, code), ends in sorted(ranges.items()):
        colour = "tab:blue" if label == "f1000" else "tab:orange"
        axes.plot([code, code], [ends[0.5] / 1e9, ends[1.3] / 1e9], color=colour, linewidth=6)
    for target in (0.8, 1.0):
        axes.axhline(target, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz), vctrl 0.5 to 1.3 V")
    axes.set_title(title, fontsize=10)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
