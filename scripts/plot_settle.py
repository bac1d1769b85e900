"""Plot the settle run kept by AMMOLITE_KEEP_RAW=1: phase error and correction per reference cycle, and vctrl.

    python3 scripts/plot_settle.py RUN_FOLDER FIRST_EDGE_NS OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from ammolite import measure  # noqa: E402
import settle  # noqa: E402


def main():
    folder, first_edge, output = Path(sys.argv[1]), float(sys.argv[2]) * 1e-9, sys.argv[3]
    raw = sorted(folder.glob("settle*.raw"))[-1]
    time, vectors = measure.read_raw(raw)
    cycles = int(raw.stem.removeprefix("settle")) + settle.STEP_CYCLE
    edges = np.array([first_edge + k * 1e-8 + (settle.STEP_PS * 1e-12 if k >= settle.STEP_CYCLE else 0.0)
                      for k in range(cycles + 1)])
    out = measure.crossings(time, vectors["v(clk_out)"], 0.9)
    references = edges[settle.STEP_CYCLE - 1:]
    corrections = measure.corrections(out, references, 10)
    starts = measure.boundaries(out, references)
    offsets = np.array([out[np.searchsorted(out, start)] - edge for start, edge in zip(starts, references)])
    error = np.median(offsets[-10:]) - offsets
    index = np.arange(len(corrections)) - 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    upper.plot(np.arange(len(error)) - 1, error * 1e12, "o-", label="phase error before injection")
    upper.plot(index, -corrections * 1e12, "s-", label="correction applied")
    upper.set_xlabel("reference cycle after the 100 ps step")
    upper.set_ylabel("ps")
    upper.grid(True)
    upper.legend(fontsize=8)
    lower.plot(time * 1e9, vectors["v(xtop.vctrl)"] * 1e3)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (mV)")
    lower.grid(True)
    figure.suptitle("whole transistor loop, tt_27c_1v80, settle run", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
