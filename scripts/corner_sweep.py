"""Corner-run sweeps outside CI: refd skewed late (R1) and the first vctrl moved by +-10 mV (R3).

Usage:
  python3 scripts/corner_sweep.py skew HEADER NETLIST FOLDER [LOAD_LENGTH_UM ...]
  python3 scripts/corner_sweep.py start HEADER NETLIST FOLDER [OFFSET_MV ...]
  python3 scripts/corner_sweep.py calibrate HEADER NETLIST FOLDER

HEADER and NETLIST are the header.spice and cells.spice of a corner-bench run at one corner. Each point runs
the corner bench's flow (alignment, Newton balance search, ten cycles at 10 ps) at N = 10 in a folder of its
own under FOLDER, with the band given by --band from that run. A skew is
made on a copy of the cells: the gate of a kit nfet on refd inside injpulse, its length chosen from
`calibrate`, which measures the refd delay against that length. Nothing of this reaches the product netlists.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ammolite import balance, measure  # noqa: E402
import corner  # noqa: E402

# gate lengths of the kit nfet that loads refd for the skew, um (0: none)
CALIBRATION_LENGTHS = (0, 0.3, 0.75, 1.0, 1.55)


def spice_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def vdd_of(header):
    return float(re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), flags=re.MULTILINE).group(1))


def skewed_netlist(netlist, length, target):
    """A copy of the cells with the gate of a 0.84 um wide kit nfet of this length on refd inside injpulse."""
    text = Path(netlist).read_text()
    if length:
        card = (f"xskew vss refd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l={length} ad=0.2436 as=0.2436 pd=2.26"
                " ps=2.26\n")
        text, count = re.subn(r"(?ims)^(\.subckt\s+injpulse\b.*?)(^\.ends)", lambda m: m[1] + card + m[2], text,
                              count=1)
        if count != 1:
            raise SystemExit("injpulse not found in the netlist")
    target.write_text(text)
    return target


def refd_delay(header, netlist, folder, length):
    """Delay from ref to refd of injpulse loaded as in the top level, for one skew capacitor."""
    vdd = vdd_of(header)
    cells = skewed_netlist(netlist, length, folder / f"cells_{length}.spice")
    lines = [
        "refd delay", f".include {header}", f".include {cells}",
        f"vvdd vdd 0 {vdd}", f"ven inj_en 0 {vdd}", f"vnsel nsel 0 {vdd}",
        f"vbp vbp 0 {vdd - 0.75}", "vbn vbn 0 0.7",
        *[f"vband{bit} band{bit} 0 0" for bit in range(6)],
        f"vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)", "rref refsrc ref 50",
        "xinj vdd 0 ref inj_en nsel vbp vbn band5 band4 band3 band2 band1 band0 inj refd injpulse",
        "cinj inj 0 20f", "crefd refd 0 20f",
        ".options method=trap",
        ".control", "set num_threads=1", "tran 2p 14n 0 2p",
        f"meas tran delay trig v(ref) val={vdd / 2} rise=2 targ v(refd) val={vdd / 2} rise=2",
        "echo refd_delay $&delay", ".endc", ".end",
    ]
    deck = folder / f"refd_{length}.sp"
    deck.write_text("\n".join(lines) + "\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^refd_delay (\S+)", done.stdout, flags=re.MULTILINE)
    if done.returncode or not found:
        raise SystemExit(f"refd delay run failed: see {deck}")
    return float(found.group(1))


def one_point(header, netlist, folder, offset, band):
    spice_folder(folder)
    loop = balance.Loop(str(header), str(netlist), folder, vdd_of(header))
    lines = []
    try:
        results = corner.corner_run(loop, offset, lines.append, band=band)
    except measure.MeasurementError as error:
        loop.close()
        return dict(error=str(error), log=lines, cpu=loop.cpu)
    loop.close()
    results["cpu"] = loop.cpu
    results["log"] = lines
    return results


def summary(name, results):
    if "error" in results:
        return f"{name}: failed: {results['error']}"
    return (f"{name}: vctrl {results['vctrl_balance_v']:.5f} V, correction {results['correction_ps']:+.3f} ps,"
            f" beta {results['beta']:.3f}, delta t {results['delta_t_ps']:+.2f} ps, spur {results['spur']:.2f} dBc,"
            f" residual {results['start_residual_fc']:+.4f} fC, counts {sorted(set(results['counts'].tolist()))},"
            f" sign {results['correction_sign']}, {results['cpu']:.0f} s CPU")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("skew", "start", "calibrate"))
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("points", type=float, nargs="*")
    parser.add_argument("--band", type=int, help="band of the loop runs, which skips the band search")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    header, netlist, folder = Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.folder).resolve()
    spice_folder(folder)

    if args.mode == "calibrate":
        delays = [refd_delay(header, netlist, folder, length) for length in CALIBRATION_LENGTHS]
        for length, delay in zip(CALIBRATION_LENGTHS, delays):
            print(f"load l = {length} um: refd delay {delay * 1e12:.2f} ps, skew {(delay - delays[0]) * 1e12:+.2f} ps")
        return

    jobs = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for point in args.points:
            if args.mode == "skew":
                cells = skewed_netlist(netlist, point, folder / f"cells_skew_{point:g}.spice")
                jobs[f"load l = {point:g} um"] = pool.submit(one_point, header, cells, folder / f"skew_{point:g}", 0.0,
                                                             args.band)
            else:
                jobs[f"start {point:+g} mV"] = pool.submit(one_point, header, netlist, folder / f"start_{point:+g}",
                                                           point * 1e-3, args.band)
        for name, job in jobs.items():
            results = job.result()
            for line in results["log"]:
                print(f"{name} {line}")
            print(summary(name, results))


if __name__ == "__main__":
    main()
