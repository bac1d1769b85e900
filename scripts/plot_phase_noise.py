"""Plot the phase noise of the locked IP by source, and the free-running ring's, from the jitter.json that the
model bench leaves in its run folder.

    python3 scripts/plot_phase_noise.py RUN_FOLDER/jitter.json OUTPUT.png
"""

import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = (("ring", "ring, injection-locked"), ("injection", "injection path"), ("outbuf", "output buffer"),
           ("loop", "tracking loop"))


def main():
    record = json.loads(Path(sys.argv[1]).read_text())
    frequency = np.array(record["frequency"])
    carrier = record["carrier"]
    figures = record["figures"]
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequency, record["free_running"], "k:", label="ring, free-running")
    axis.semilogx(frequency, record["free_running_local"], color="0.6", linestyle=":",
                  label="ring, free-running, own devices only")
    total = np.zeros_like(frequency)
    for name, label in SOURCES:
        timing = np.array(record["spectra"][name])
        total += timing
        level = 10 * np.log10((2 * math.pi * carrier) ** 2 * timing / 2)
        axis.semilogx(frequency, level, label=f"{label}, {figures[f'jitter_{name}_ps']:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10((2 * math.pi * carrier) ** 2 * total / 2), "k--", linewidth=1,
                  label=f"locked total, {figures['jitter_rms_ps']:.2f} ps rms")
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"estimate from kicked sensitivities and .noise, band {record['band']}, "
                   f"vctrl {record['vctrl']:.3f} V, beta {record['beta']:.2f}", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
