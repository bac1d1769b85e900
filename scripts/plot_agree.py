"""Plot the three responses of an agree run from the agree.json that the bench leaves in its run folder.

    python3 scripts/plot_agree.py RUN_FOLDER/agree.json OUTPUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import agree  # noqa: E402

PARTS = (("injection_on", "phase, 50 ps step, injection on"),
         ("injection_off_vctrl", "vctrl, 1 ns step, injection off"),
         ("injection_off_phase", "phase, 1 ns step, injection off"))


def main():
    record = json.loads(Path(sys.argv[1]).read_text())
    settled = record["settled_cycles"]
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for axis, (name, title) in zip(axes, PARTS):
        for source, style in (("transistor", "o-"), ("model", "s--")):
            response = agree.normalised(agree.step_response(record[source][name], settled))
            axis.plot(np.arange(response.size), 100 * response, style, markersize=3, label=source)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("reference cycle after the step")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("% of own peak")
    axes[0].legend()
    figure.suptitle(f"{record['parameters']['corner']}, band {record['band']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=120)


if __name__ == "__main__":
    main()
