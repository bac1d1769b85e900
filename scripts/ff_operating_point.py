"""Operating points of div45 and the free-running ring deck, to show which start needs a transient.

Usage: python3 scripts/ff_operating_point.py HEADER NETLIST FOLDER

HEADER and NETLIST are the header.spice and cells.spice of a signoff run at the corner of interest (the corner
bench at ff_m40c_1v89 leaves them); FOLDER is a scratch folder under build/. ngspice reads the .spiceinit of
FOLDER, which this script writes with the settings that signoff uses.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import loopdeck  # noqa: E402

LIMIT = 120
OUTCOMES = (("Dynamic gmin stepping completed", "dynamic gmin"), ("True gmin stepping completed", "true gmin"),
            ("Source stepping completed", "source stepping"), ("Transient op finished", "transient op"))


def div45_deck(header, netlist, vdd, clock, reset):
    return [
        "div45 with a static clock", f".include {header}", f".include {netlist}",
        f"vvdd vdd 0 {vdd}", f"vnsel nsel 0 {vdd}", f"vrst rst 0 {vdd * reset}", f"vclk clk 0 {vdd * clock}",
        "xdiv45 vdd 0 clk clk nsel rst fb div45",
    ]


def ring_deck(header, netlist, vdd, reset):
    lines = loopdeck.ring_circuit("free-running ring", header, netlist, {}, vdd, 16, vdd / 2)
    if not reset:
        lines = [line.replace("out_div en div2_out", "out_div low div2_out").replace("div2_out out_div en en fb",
                                                                                     "div2_out out_div en low fb")
                 for line in lines]
    return lines


def outcome(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1", "op", ".endc", ".end"]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/bin:/bin:/usr/local/bin"},
                              timeout=LIMIT)
    except subprocess.TimeoutExpired:
        return f"every stepping failed, transient operating point unfinished after {LIMIT} s"
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if "No. of Data Rows" not in text:
        return "no operating point"
    steps = [label for marker, label in OUTCOMES if marker in text]
    return steps[-1] if steps else "direct Newton"



def main():
    header, netlist, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), flags=re.MULTILINE).group(1))
    cases = {
        "div45_clock_low": div45_deck(header, netlist, vdd, 0, 0),
        "div45_clock_high": div45_deck(header, netlist, vdd, 1, 0),
        "div45_clock_high_reset": div45_deck(header, netlist, vdd, 1, 1),
        "ring_dividers_reset": ring_deck(header, netlist, vdd, True),
        "ring_dividers_running": ring_deck(header, netlist, vdd, False),
    }
    for name, lines in cases.items():
        print(f"{name}: {outcome(folder, name, lines)}")


if __name__ == "__main__":
    main()
