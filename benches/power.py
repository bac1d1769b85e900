"""Power of the whole IP at 1.0 GHz in lock: the transistor loop by block, and the synthesised logic.

The loop starts where the ring's nine-point curve puts 1.0 GHz, with the reference edges placed by the
alignment run of the loop benches, and runs with the loop closed and injection on. Its exact balance is not
needed, because the supply currents barely move with a few millivolts of vctrl. The logic's power comes from
the activity of its gate-level netlist and the kit's Liberty, because a transistor run of its cells takes
hours of CPU here (doc/notes/power-logic-transistor-run.md).
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ammolite import balance, loopdeck, power  # noqa: E402
from ammolite.measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / power.LIBRARY
LIBERTY = KIT / "lib" / f"{power.LIBRARY}__tt_025C_1v80.lib"

# the supply currents need no 5 ps points: 20 ps moved the mean by under 1 % (doc/notes/power-time-step.md)
STEP = 20e-12
SETTLE_CYCLES = 8
READ_CYCLES = 10

BLOCKS = ("bias", "injpulse", "ring", "div2", "div45", "pfd", "cp", "outbuf", "pre32")

# the search keeps stepping the band while the ring runs 10 % fast (count 176 against 158 to 162); the mission
# run counts 160, inside the monitor window; the sequencer leaves its preset after 12,000 reference cycles
SEARCH = power.Mode("search", 1.1e9 / 32, 13300, state=1)
MISSION = power.Mode("mission", 1.0e9 / 32, 21000, state=4)
# one whole count window of 512 reference cycles, which holds 176 and 160 pre_clk cycles of the two runs
ACTIVITY_PS = 5_120_000
# a transistor run reads 32 reference cycles, exactly 10 and 11 pre_clk cycles, after 4 that let the start settle
LOGIC_SETTLE_PS = 40_000
LOGIC_READ_PS = 320_000


def figure(name, value):
    print(f"{name} = {value:.6g}")


def loop_power(loop, step=STEP, report=print):
    """Mean supply power in W of every block of the locked loop over its last READ_CYCLES reference cycles."""
    start = balance.ring_start(loop, report)
    timing, fb_offset = balance.align(loop, start.band, start.start)
    report(f"# band {start.band}, vctrl {start.start:.4f} V, first reference edge {timing.first_edge * 1e9:.3f} ns,"
           f" fb {fb_offset * 1e12:+.1f} ps from refd")

    edges = timing.edges(SETTLE_CYCLES + READ_CYCLES)
    lines = loop.circuit("power", start.band, start.start, edges, timing.controls(loop.vdd))
    plain = loopdeck.top_text(loop.views)
    metered, blocks = power.metered_top(plain)
    if lines.count(plain) != 1:
        raise MeasurementError("the loop deck does not hold the top level once")
    lines[lines.index(plain)] = metered
    probes = ["v(clk_out)"] + [power.meter_vector(block) for block in blocks]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"tran {step:.3e} {edges[-1] + 2e-9:.6e} 0 {step:.3e}",
        "write power.raw",
        ".endc",
        ".end",
    ]
    loop.close()
    time, vectors, seconds = loopdeck.run("\n".join(lines) + "\n", loop.folder, "power")
    loop.cpu += seconds
    loop.runs += 1
    report(f"# power run: {seconds:.0f} s, {time.size} time points")

    read = edges[-READ_CYCLES - 1:]
    out = loop.edges(time, vectors, "clk_out")
    counts = power.check_lock(out, read, loop.ratio)
    watts = power.block_power(time, vectors, blocks, read[0], read[-1], loop.vdd)
    return watts, counts, start


def tool(command, folder, name):
    """Run a tool in `folder`, keeping its output in name.log; returns its standard output."""
    if shutil.which(command[0]) is None:
        raise MeasurementError(f"{command[0]} is not on the PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed: see {folder / (name + '.log')}")
    return result.stdout


def synthesise(folder):
    """The control logic mapped to the kit's cells; returns its ports, instances and flip-flops."""
    if not LIBERTY.is_file():
        raise MeasurementError(f"no Liberty at {LIBERTY}")
    netlist = folder / "ammolite_ctrl.v"
    (folder / "synth.ys").write_text(power.synthesis_script(ROOT / "rtl", LIBERTY, netlist))
    tool(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "yosys")
    ports, instances, aliases = power.parse_netlist(netlist.read_text())
    return ports, instances, aliases, power.flip_flops(instances)


def gate_run(folder, ports, flops, nets, mode, window_ps):
    """The gate-level netlist in Icarus with the kit's models up to the mode's snapshot and on over
    `window_ps`, its activity dumped there; returns the flip-flop states and net levels at the snapshot and the
    dump. The sequencer must be in the mode's state at both ends of the window."""
    models = KIT / "verilog"
    bench = folder / f"gate_{mode.name}.v"
    vcd = f"activity_{mode.name}.vcd"
    bench.write_text(power.gate_testbench(ports, flops, mode, nets, window_ps, vcd))
    image = f"gate_{mode.name}.vvp"
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", image, str(models / "primitives.v"),
          str(models / f"{power.LIBRARY}.v"), "ammolite_ctrl.v", bench.name], folder, f"iverilog_{mode.name}")
    output = tool(["vvp", "-n", image], folder, f"vvp_{mode.name}")
    for prefix in ("status", "window status"):
        state, locked = power.status_state(output, prefix)
        if state != mode.state:
            raise MeasurementError(f"the gate-level run is in state {state}, not {mode.state}, at the {mode.name}"
                                   f" {'snapshot' if prefix == 'status' else 'window end'}")
    return power.read_states(output, flops), power.read_levels(output, nets), folder / vcd


def transistor_power(folder, header, vdd, ports, instances, aliases, flops, states, levels, mode, report):
    """Supply power in W of the logic on the kit's cell netlists over LOGIC_READ_PS after the snapshot."""
    cells = {cell for cell, _, _ in instances} | {f"{power.LIBRARY}__clkbuf_16", f"{power.LIBRARY}__clkbuf_4"}
    kit_netlist = KIT / "spice" / f"{power.LIBRARY}.spice"
    if not kit_netlist.is_file():
        raise MeasurementError(f"no cell netlist at {kit_netlist}")
    subcircuits = power.cell_subcircuits(kit_netlist.read_text(), cells)
    logic = power.logic_subckt(ports, instances, subcircuits, aliases)
    ic_lines = power.state_ic(flops, states, vdd) + power.net_ic(levels, ports, vdd)
    stop = LOGIC_SETTLE_PS + LOGIC_READ_PS
    deck = power.logic_deck(f"ammolite logic power, {mode.name}", header, subcircuits, logic, ports, ic_lines,
                            mode, vdd, stop)
    time, vectors, seconds = loopdeck.run(deck, folder, f"logic_{mode.name}")
    state, locked = power.final_status(vectors, vdd)
    if state != mode.state:
        raise MeasurementError(f"the transistor run of the logic ends in state {state}, not {mode.state}")
    report(f"# logic {mode.name} on transistors: {seconds:.0f} s, {time.size} time points")
    return power.block_power(time, vectors, ["logic"], LOGIC_SETTLE_PS * 1e-12, stop * 1e-12, vdd,
                             instance=None)["logic"]


def liberty_power(folder, vcd, mode, report):
    """Power in W of the mapped logic from the kit's Liberty tables and the gate-level activity."""
    script = folder / f"power_{mode.name}.tcl"
    clocks = {"clk_ref": 2 * mode.REF_HALF_PS / 1000, "pre_clk": 2 * mode.pre_half_ps / 1000}
    script.write_text(power.power_script(LIBERTY, "ammolite_ctrl.v", vcd.name, clocks))
    internal, switching, leakage, total = power.reported_power(
        tool(["sta", "-no_init", "-exit", script.name], folder, f"sta_{mode.name}"))
    report(f"# logic {mode.name}: internal {internal * 1e3:.4f} mW, switching {switching * 1e3:.4f} mW, leakage"
           f" {leakage * 1e6:.4f} uW")
    return total


FLOP = f"{power.LIBRARY}__dfrtp_1"
FLOP_NETLIST = """module flop (clk, q);
  input clk;
  output q;
  {cell} flop (.CLK(clk), .D(1'b0), .RESET_B(1'b1), .Q(q));
endmodule
"""
FLOP_BENCH = """`timescale 1ps/1ps
module flop_bench;
  reg clk = 0;
  wire q;
  flop dut (.clk(clk), .q(q));
  initial begin #5000; forever begin clk = 1; #5000; clk = 0; #5000; end end
  initial begin $dumpfile("flop.vcd"); $dumpvars(0, dut); #1000000; $finish; end
endmodule
"""


def flop_check(folder, header, vdd, report=print):
    """The clocked flip-flop that carries most of the logic's power, at 100 MHz with D low, on the kit's cell
    netlist and from its Liberty; returns (transistor, Liberty) power in W. The transistor figure adds the
    charge that the clock pin takes, drawn from vdd by whatever drives it."""
    kit_netlist = KIT / "spice" / f"{power.LIBRARY}.spice"
    if not kit_netlist.is_file():
        raise MeasurementError(f"no cell netlist at {kit_netlist}")
    subcircuit = power.cell_subcircuits(kit_netlist.read_text(), {FLOP})[FLOP]
    deck = folder / "flop.sp"
    deck.write_text(power.flop_deck("ammolite flip-flop power", header, subcircuit, FLOP, vdd))
    supply, clock = power.flop_currents(tool(["ngspice", "-b", deck.name], folder, "flop"))
    transistor = vdd * (supply + clock)

    (folder / "flop.v").write_text(FLOP_NETLIST.format(cell=FLOP))
    (folder / "flop_bench.v").write_text(FLOP_BENCH)
    models = KIT / "verilog"
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "flop.vvp", str(models / "primitives.v"),
          str(models / f"{power.LIBRARY}.v"), "flop.v", "flop_bench.v"], folder, "iverilog_flop")
    tool(["vvp", "-n", "flop.vvp"], folder, "vvp_flop")
    (folder / "flop.tcl").write_text(power.power_script(LIBERTY, "flop.v", "flop.vcd", {"clk": 10}, top="flop",
                                                        scope="flop_bench/dut"))
    liberty = power.reported_power(tool(["sta", "-no_init", "-exit", "flop.tcl"], folder, "sta_flop"))[3]
    report(f"# {FLOP} at 100 MHz: supply {vdd * supply * 1e6:.3f} uW and clock pin {vdd * clock * 1e6:.3f} uW on"
           f" transistors, {liberty * 1e6:.3f} uW from the Liberty")
    return transistor, liberty


def logic_power(folder, header, vdd, transistors=False, report=print):
    """Supply power in W of the synthesised logic in each mode: from its gate-level activity over one whole
    count window and the kit's Liberty tables, or with `transistors` from a run on the kit's cell netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    ports, instances, aliases, flops = synthesise(folder)
    nets = sorted({net for _, _, pins in instances for net in pins.values()} | {name for _, name in ports})
    report(f"# logic: {len(instances)} cells, {len(flops)} flip-flops")
    result = {}
    for mode in (SEARCH, MISSION):
        window = LOGIC_READ_PS if transistors else ACTIVITY_PS
        states, levels, vcd = gate_run(folder, ports, flops, nets, mode, window)
        if transistors:
            result[mode.name] = transistor_power(folder, header, vdd, ports, instances, aliases, flops, states,
                                                 levels, mode, report)
        else:
            result[mode.name] = liberty_power(folder, vcd, mode, report)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=STEP, help="largest time step of the loop run, seconds")
    parser.add_argument("--parts", nargs="*", choices=("loop", "logic"), default=["loop", "logic"],
                        help="runs to make; the total needs both")
    parser.add_argument("--logic-transistors", action="store_true",
                        help="run the logic on the kit's cell netlists (hours of CPU) instead of its Liberty")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    watts = logic = None

    if "loop" in args.parts:
        loop = balance.Loop(header, netlist, folder, vdd)
        try:
            watts, counts, start = loop_power(loop, args.step)
        finally:
            loop.close()
        for count in counts:
            figure("cycles_per_ref", count)
        for block in BLOCKS:
            if block not in watts:
                raise MeasurementError(f"block {block} has no supply meter")
            figure(f"{block}_mw", watts[block] * 1e3)
        figure("loop_mw", sum(watts.values()) * 1e3)
        figure("band", start.band)
        figure("vctrl_v", start.start)
        figure("loop_cpu_s", loop.cpu)

    if "logic" in args.parts:
        logic = logic_power(folder / "logic", header, vdd, args.logic_transistors)
        for name, value in logic.items():
            figure(f"logic_{name}_mw", value * 1e3)
        transistor, liberty = flop_check(folder / "logic", header, vdd)
        figure("flop_transistor_uw", transistor * 1e6)
        figure("flop_liberty_uw", liberty * 1e6)

    if watts and logic:
        figure("total_mw", power.total_power(watts, logic) * 1e3)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"power failed: {error}", file=sys.stderr)
        sys.exit(1)
