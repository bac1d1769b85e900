"""The ring's kicked sensitivity against a transient with seeded trrandom noise, outside CI.

    python3 scripts/jitter_check.py HEADER NETLIST BAND VCTRL FOLDER

HEADER and NETLIST are the header.spice and cells.spice of a model-bench run at tt_27c_1v80, whose spice folder
holds the .spiceinit that the decks need. Two transients of the free-running ring run side by side: one with a
white current noise on each ring node, sized from the nodes' own .noise averaged over the cycle, and one with a
white current noise into ibias_ring, sized from the bias lines' common noise. The variance of the sum of k
periods in each is compared with the prediction of the same sensitivities that the model bench uses, (S / 2) k T
for a timing-rate density S. The result goes to FOLDER/check.json and is printed.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import fits, jitter, measure  # noqa: E402

CYCLES = 2500
SETTLE = 20e-9
SAMPLE = 10e-12
SEEDS = {"local": 11, "common": 12}
SUMS = (1, 2, 4, 8, 16, 32)
WHITE_RANGE = (100e3, 1e6)
TOLERANCE = 0.3
STEP_CURRENT = 0.5e-6
STEP_RUN = 60e-9
STEP_WINDOW = 40e-9


class CheckError(RuntimeError):
    pass


def noisy_deck(corner, band, vctrl, sources, seed, stop, step):
    lines = jitter.band_lines(fits.ring_lines(corner.vdd, vctrl), band, corner.vdd)
    lines += [f"inoise_{node} 0 {node} trrandom(2 {SAMPLE:.3e} 0 {sigma:.6e} 0)" for node, sigma in sources.items()]
    return "\n".join([f"ammolite jitter check {seed}", f".include {corner.header}", f".include {corner.netlist}"]
                     + lines + [".options method=trap", ".control", "set num_threads=1", f"set rndseed={seed}",
                                "save " + " ".join(f"v({node})" for node in jitter.NODES),
                                f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "write check.raw", ".endc", ".end"]) + "\n"


def current_step(corner, band, vctrl):
    """The ring's frequency change per ampere into ibias_ring, from runs at plus and minus STEP_CURRENT, read
    after STEP_WINDOW."""
    lines = jitter.band_lines(fits.ring_lines(corner.vdd, vctrl), band, corner.vdd) + [
        "istep 0 ibias_ring dc 0", ".options method=trap"]
    control = []
    for index, current in enumerate((STEP_CURRENT, -STEP_CURRENT)):
        control += [f"alter istep dc = {current}", f"tran 5p {STEP_RUN:.3e} 0 5p",
                    f"wrdata jitter_step_{index}.txt v(ring1)", "destroy all"]
    corner.printed("jitter_step", lines, control)
    frequencies = []
    for index in range(2):
        time, vectors = measure.read_wrdata(corner.folder / f"jitter_step_{index}.txt", ["ring1"])
        edges = measure.crossings(time, vectors["ring1"], corner.vdd / 2)
        edges = edges[edges > STEP_WINDOW]
        if edges.size < 3:
            raise CheckError(f"the current step run {index} made {edges.size} edges after its window")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return (frequencies[0] - frequencies[1]) / (2 * STEP_CURRENT)


def period_sums(edges, sums=SUMS):
    """Variance of the sum of k periods for each k, after a quadratic trend (the bias still settling) is taken
    from the edge times."""
    edges = np.asarray(edges, dtype=float)
    cycles = np.arange(edges.size)
    timing = edges - np.polyval(np.polyfit(cycles, edges, 2), cycles)
    return {k: float(np.var(timing[k:] - timing[:-k])) for k in sums}


def main():
    header, netlist, band, vctrl, folder = sys.argv[1], sys.argv[2], int(sys.argv[3]), float(sys.argv[4]), \
        Path(sys.argv[5])
    spice = Path(header).resolve().parents[3] / "spice"
    if not (spice / ".spiceinit").is_file():
        raise CheckError(f"{spice} holds no .spiceinit: name the header of a signoff run")
    match = re.search(r"(?m)^\.param vdd=([0-9.]+)", Path(header).read_text())
    if match is None:
        raise CheckError(f"{header} sets no vdd")
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(spice)
    corner = fits.Corner(dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_VDD=match.group(1),
                              SIGNOFF_CORNER="check", SIGNOFF_DIR=str(folder)))
    period = 1e-9

    # sensitivities and noise as the model bench finds them
    kicked = jitter.isf_run(corner, band, vctrl, period)
    phases, frequency, free, transfer = jitter.ring_noise(corner, band, vctrl, kicked["points"], held=False)
    _, _, held, _ = jitter.ring_noise(corner, band, vctrl, kicked["points"], held=True)
    white, _, _ = jitter.fitted(frequency, held)
    grid = np.arange(jitter.GRID) / jitter.GRID
    isf = np.array([jitter.periodic(*kicked["isf"][node], grid) for node in jitter.NODES])
    on_grid = np.array([jitter.periodic(phases, row, grid) for row in transfer])
    common = np.clip(free - held, 0, None)
    _, source = jitter.common_rate(isf, on_grid, np.stack(
        [np.array([jitter.periodic(phases, row, grid) for row in common[:, :, index]])
         for index in range(frequency.size)], axis=2))
    inside = (frequency >= WHITE_RANGE[0]) & (frequency <= WHITE_RANGE[1])
    bias_density = float(np.mean(source[inside]))

    # stationary white sources: the node's mean over the cycle, and the bias input's level
    node_density = {node: float(np.mean(white[index])) for index, node in enumerate(jitter.NODES)}
    # the common path's DC sensitivity, directly: df/dI = -f0 sum of mean(h g)
    slope = current_step(corner, band, vctrl)
    expected_slope = -float(np.sum(np.mean(isf * on_grid, axis=1))) / period
    print(f"ibias_ring step: {slope / 1e12:.2f} MHz/uA, predicted from the frozen transfer {expected_slope / 1e12:.2f} "
          f"MHz/uA")

    predicted = {
        "local": sum(float(np.mean(isf[index] ** 2)) * node_density[node] for index, node in enumerate(jitter.NODES)),
        "common": float(np.sum(np.mean(isf * on_grid, axis=1))) ** 2 * bias_density,
    }
    sources = {"local": {node: math.sqrt(density / (2 * SAMPLE)) for node, density in node_density.items()},
               "common": {"ibias_ring": math.sqrt(bias_density / (2 * SAMPLE))}}

    # both transients at once
    stop = SETTLE + CYCLES * period
    step = period / jitter.ISF_STEPS
    runs = {}
    for name, seed in SEEDS.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / "check.sp").write_text(noisy_deck(corner, band, vctrl, sources[name], seed, stop, step))
        runs[name] = subprocess.Popen(["ngspice", "-b", "check.sp"], cwd=place, stdout=open(place / "check.log", "w"),
                                      stderr=subprocess.STDOUT)
    result = dict(band=band, vctrl=vctrl, seeds=SEEDS, cycles=CYCLES, node_density=node_density,
                  step_hz_per_a=slope, step_predicted_hz_per_a=expected_slope,
                  bias_density=bias_density, isf_residual=kicked["residual"], rows=[])
    failures = 0
    for name, process in runs.items():
        if process.wait() != 0:
            raise CheckError(f"ngspice failed on the {name} run: see {folder / name / 'check.log'}")
        time, vectors = measure.read_raw(folder / name / "check.raw")
        for node in jitter.NODES:
            edges = measure.crossings(time, vectors[f"v({node})"], corner.vdd / 2)
            edges = edges[edges > SETTLE]
            if edges.size < CYCLES // 2:
                raise CheckError(f"the {name} run made {edges.size} edges on {node}")
            for k, variance in period_sums(edges).items():
                expected = predicted[name] / 2 * k * period
                ratio = variance / expected
                passed = abs(ratio - 1) <= TOLERANCE
                failures += not passed
                result["rows"].append(dict(run=name, node=node, k=k, measured_ps=math.sqrt(variance) * 1e12,
                                           predicted_ps=math.sqrt(expected) * 1e12, ratio=ratio, passed=passed))
                print(f"{name:6s} {node} k = {k:2d}: measured {math.sqrt(variance) * 1e12:.4f} ps, predicted "
                      f"{math.sqrt(expected) * 1e12:.4f} ps, variance ratio {ratio:.3f}{'' if passed else ' MISS'}")
    (folder / "check.json").write_text(json.dumps(result, indent=1))
    print(f"{failures} of {len(result['rows'])} rows outside {TOLERANCE:.0%} of the predicted variance")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, jitter.JitterError, fits.FitError, measure.MeasurementError) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        sys.exit(1)
