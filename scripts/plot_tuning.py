"""Tuning curves of the bands that the ring bench chose, one panel a corner.

    python3 scripts/plot_tuning.py OUTPUT.png TITLE RUN_FOLDER LABEL [RUN_FOLDER LABEL ...]

Each RUN_FOLDER is one corner's folder of a ring bench run (it holds ring_search.log and ring_bands.log).
The curves join every vctrl at which the bench measured a band: 0.5 and 1.3 V for each band next to a
target, and 0.8, 0.9 and 1.0 V as well for the band chosen for 1.0 GHz.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PRESET = 0.9


def curves(folder):
    """{(label, code): {vctrl: frequency}} from one run folder."""
    found = {}
    bands = (folder / "ring_bands.log").read_text()
    for label, code, vctrl, frequency in re.findall(r"(?m)^ring_point (f\d+) (\d+) (\S+) (\S+)", bands):
        if float(frequency) > 0:
            found.setdefault((label, int(code)), {})[float(vctrl)] = float(frequency)
    search = (folder / "ring_search.log").read_text()
    for label, code, frequency in re.findall(r"(?m)^ring_search (f\d+) (\d+) (\S+)", search):
        if (label, int(code)) in found and float(frequency) > 0:
            found[(label, int(code))][PRESET] = float(frequency)
    if not found:
        raise SystemExit(f"{folder}: no band measured")
    return found


def main():
    if len(sys.argv) < 5 or len(sys.argv) % 2 == 0:
        raise SystemExit(__doc__)
    output, title = sys.argv[1], sys.argv[2]
    runs = list(zip(sys.argv[3::2], sys.argv[4::2]))
    figure, panels = plt.subplots(1, len(runs), figsize=(3.0 * len(runs), 3.2), sharey=True, squeeze=False)
    for axes, (folder, label) in zip(panels[0], runs):
        for (target, code), points in sorted(curves(Path(folder)).items()):
            vctrl = sorted(points)
            colour = "tab:blue" if target == "f1000" else "tab:orange"
            axes.plot(vctrl, [points[v] / 1e9 for v in vctrl], marker=".", color=colour, linewidth=1)
            axes.annotate(str(code), (vctrl[-1], points[vctrl[-1]] / 1e9), fontsize=6)
        for target in (0.8, 1.0):
            axes.axhline(target, color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.grid(True)
    panels[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
