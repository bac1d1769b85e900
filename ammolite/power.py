"""Supply power of the locked loop by block, and of the synthesised logic."""

import re

import numpy as np

from ammolite import loopmeasure, measure
from ammolite.measure import MeasurementError


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered_top(text, supply="vdd"):
    """The top subcircuit with the supply port of every instance on a node of its own, fed from `supply`
    through a 0 V source named vmeter_<block>; returns the text and the blocks metered.

    The block is the instance's subcircuit. An instance with no supply port (the passive filter) is left as it
    is, and a block that appears twice, or a top level without its .ends, is refused.
    """
    lines = joined_lines(text)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if not any(line.lower().startswith(".subckt") for line in lines) or len(ends) != 1:
        raise MeasurementError("the top level must hold one subcircuit with its .ends")
    blocks = []
    result = []
    for line in lines[:ends[0]]:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and supply in tokens[1:-1]:
            block = tokens[-1]
            if block in blocks:
                raise MeasurementError(f"block {block} appears twice in the top level, so one meter cannot tell"
                                       " them apart")
            blocks.append(block)
            nodes = [f"{supply}_{block}" if node == supply else node for node in tokens[1:-1]]
            line = " ".join([tokens[0], *nodes, block])
        result.append(line)
    if not blocks:
        raise MeasurementError(f"no instance of the top level has a {supply} port")
    result.append("* supply meters")
    result += [f"vmeter_{block} {supply} {supply}_{block} 0" for block in blocks]
    result += lines[ends[0]:]
    return "\n".join(result) + "\n", blocks


def meter_vector(block, instance="xtop"):
    """The raw-file name of a meter's current, positive where the block draws from the supply. A meter at the
    deck's top level has no instance."""
    return f"i(v.{instance}.vmeter_{block})" if instance else f"i(vmeter_{block})"


def check_lock(out_edges, ref_edges, ratio):
    """Output cycles in each reference cycle; every one must be `ratio`."""
    counts = measure.cycles_per_ref(out_edges, ref_edges)
    if counts.size == 0 or np.any(counts != ratio):
        raise MeasurementError(f"not locked: {counts.tolist()} output cycles in the read reference cycles,"
                               f" where every one must be {ratio}")
    return counts


def block_power(time, vectors, blocks, start, stop, vdd, instance="xtop"):
    """Mean power in W that each block draws from the supply between `start` and `stop`."""
    if not stop > start:
        raise MeasurementError("the averaging window must end after it starts")
    result = {}
    for block in blocks:
        name = meter_vector(block, instance)
        if name not in vectors:
            raise MeasurementError(f"no supply current {name} in the run")
        charge = loopmeasure.window_charge(time, vectors[name], start, stop)
        result[block] = vdd * charge / (stop - start)
    return result


# synthesised logic

RTL = ("ammolite_ctrl.sv", "ctrl_registers.sv", "ctrl_sequencer.sv", "reset_sync.sv", "ring_counter.sv", "sync_bit.sv")
LIBRARY = "sky130_fd_sc_hd"
POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# storage nodes of each flip-flop that the kit's netlist gives, with 1 where the node equals Q and 0 where it is
# its complement; a rising-edge flop starts with its clock low, where its master follows D and only the slave
# holds state, and the falling-edge flop starts with its clock low too, where the master holds it
STATE_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": {"a_1108_47#": 1, "a_1283_21#": 0},
    "sky130_fd_sc_hd__dfstp_1": {"a_1032_413#": 1, "a_1182_261#": 0},
    "sky130_fd_sc_hd__dfrtn_1": {"a_761_289#": 1, "a_543_47#": 0, "a_1108_47#": 1, "a_1283_21#": 0},
}


def synthesis_script(rtl_folder, liberty, netlist):
    sources = " ".join(str(rtl_folder / name) for name in RTL)
    return "\n".join([
        f"read_slang {sources} --top ammolite_ctrl",
        "synth -top ammolite_ctrl -flatten",
        f"dfflibmap -liberty {liberty}",
        # the isolation cells have a sleep pin that no flow of this design drives
        f"abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*",
        "opt_clean -purge",
        f"hilomap -hicell {LIBRARY}__conb_1 HI -locell {LIBRARY}__conb_1 LO",
        "setundef -zero",
        "splitnets -ports",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]) + "\n"


def verilog_name(token):
    """A Verilog identifier without its escape and trailing space."""
    return token[1:] if token.startswith("\\") else token


def parse_netlist(text):
    """Ports, instances and net aliases of a flat structural Verilog netlist as yosys writes it.

    Returns (ports, instances) with ports as [(direction, name)] in order and instances as
    [(cell, name, {pin: net})], every net already replaced by the one it is assigned from.
    """
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", body, flags=re.S)
    if not module:
        raise MeasurementError("no module in the netlist")
    order = [verilog_name(name.strip()) for name in module.group(2).split(",") if name.strip()]
    statements = module.group(3)
    directions = {}
    for direction, name in re.findall(r"^\s*(input|output|inout)\s+(\\\S+|\w+)\s*;", statements, flags=re.M):
        directions[verilog_name(name)] = direction
    if set(directions) != set(order):
        raise MeasurementError("the netlist's ports and their declarations differ (buses must be split)")

    aliases = {}
    for left, right in re.findall(r"^\s*assign\s+(\\\S+|\w+)\s*=\s*(\\\S+|\w+)\s*;", statements, flags=re.M):
        aliases[verilog_name(left)] = verilog_name(right)
    if len(re.findall(r"^\s*assign\b", statements, flags=re.M)) != len(aliases):
        raise MeasurementError("the netlist assigns something other than one net to another")

    def resolved(net):
        seen = set()
        while net in aliases:
            if net in seen:
                raise MeasurementError(f"the netlist's assigns loop at {net}")
            seen.add(net)
            net = aliases[net]
        return net

    instances = []
    pattern = r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);"
    for cell, name, connections in re.findall(pattern, statements, flags=re.M | re.S):
        if cell in ("input", "output", "inout", "wire", "assign", "reg"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+|\w+)?\s*\)", connections):
            if not net:
                raise MeasurementError(f"instance {name} leaves pin {pin} unconnected in the netlist")
            pins[pin] = resolved(verilog_name(net))
        instances.append((cell, verilog_name(name), pins))
    if not instances:
        raise MeasurementError("the netlist has no instances")
    return [(directions[name], name) for name in order], instances, aliases


def spice_net(name):
    """A SPICE node name for a Verilog net: brackets and dots become underscores."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_subcircuits(text, cells):
    """{cell: (pins, subcircuit text)} of the named cells from the kit's cell netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends\b[^\n]*", text):
        if match.group(1) in cells:
            found[match.group(1)] = (match.group(2).split(), match.group(0))
    missing = sorted(set(cells) - set(found))
    if missing:
        raise MeasurementError(f"the kit's cell netlist lacks {', '.join(missing)}")
    return found


def logic_subckt(ports, instances, subcircuits, aliases=None, name="ammolite_ctrl"):
    """The netlist as a SPICE subcircuit on the kit's cells, with the supplies vpwr and vgnd as its last ports.

    A port that the netlist assigns from another net is joined to it by a 0 V source.
    """
    nets = {}

    def node(net):
        spice = spice_net(net)
        if nets.setdefault(spice, net) != net:
            raise MeasurementError(f"nets {nets[spice]} and {net} map to one SPICE node")
        return spice

    port_nodes = [node(port) for _, port in ports]
    lines = [f".subckt {name} " + " ".join(port_nodes) + " vpwr vgnd"]
    for cell, instance, pins in instances:
        order, _ = subcircuits[cell]
        extra = set(pins) - set(order)
        if extra:
            raise MeasurementError(f"instance {instance} of {cell} has pins {sorted(extra)} that its netlist lacks")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                # an output that the netlist leaves open, such as the unused side of a tie cell
                nodes.append(f"open_{spice_net(instance)}_{pin.lower()}")
        lines.append(f"x{spice_net(instance)} " + " ".join(nodes) + f" {cell}")
    for _, port in ports:
        if port in (aliases or {}):
            source = aliases[port]
            while source in aliases:
                source = aliases[source]
            lines.append(f"vjoin_{spice_net(port)} {spice_net(port)} {node(source)} 0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def flip_flops(instances):
    """[(instance, cell)] of every storage cell; a storage cell without known state nodes is refused."""
    result = []
    for cell, instance, pins in instances:
        if "CLK" in pins or "CLK_N" in pins or "GATE" in pins:
            if cell not in STATE_NODES:
                raise MeasurementError(f"no state nodes are known for {cell} ({instance})")
            result.append((instance, cell))
    if not result:
        raise MeasurementError("the netlist holds no flip-flop")
    return result


def state_ic(flops, states, vdd, top="xlogic"):
    """.ic lines that put each flip-flop's storage nodes at its state (0 or 1) from the gate-level run."""
    settings = []
    for instance, cell in flops:
        if instance not in states:
            raise MeasurementError(f"the gate-level run gave no state for {instance}")
        level = states[instance]
        for inner, polarity in STATE_NODES[cell].items():
            value = vdd if level == polarity else 0.0
            settings.append(f"v({top}.x{spice_net(instance)}.{inner})={value:.4g}")
    return [".ic " + " ".join(settings[index:index + 8]) for index in range(0, len(settings), 8)]


def read_states(text, flops):
    """{instance: 0 or 1} from the gate-level run's 'state NAME VALUE' lines; an unknown state is refused."""
    states = {}
    for name, value in re.findall(r"^state (\S+) (\S+)$", text, flags=re.M):
        if value not in ("0", "1"):
            raise MeasurementError(f"flip-flop {name} is {value} in the gate-level run")
        states[name] = int(value)
    missing = [instance for instance, _ in flops if instance not in states]
    if missing:
        raise MeasurementError(f"the gate-level run gave no state for {len(missing)} flip-flops ({missing[0]} first)")
    return states


def read_levels(text, nets):
    """{net: 0 or 1} from the gate-level run's 'net NAME VALUE' lines; an unknown level is refused."""
    levels = {}
    for name, value in re.findall(r"^net (\S+) (\S+)$", text, flags=re.M):
        if value not in ("0", "1"):
            raise MeasurementError(f"net {name} is {value} in the gate-level run")
        levels[name] = int(value)
    missing = [net for net in nets if net not in levels]
    if missing:
        raise MeasurementError(f"the gate-level run gave no level for {len(missing)} nets ({missing[0]} first)")
    return levels


def net_ic(levels, ports, vdd, top="xlogic"):
    """.ic lines that start every net at its level from the gate-level run, so that the operating point of
    thousands of cell transistors needs no gmin stepping. A port's node is named outside the subcircuit."""
    outside = {name for _, name in ports}
    settings = []
    for net, level in sorted(levels.items()):
        node = spice_net(net) if net in outside else f"{top}.{spice_net(net)}"
        settings.append(f"v({node})={vdd * level:.4g}")
    return [".ic " + " ".join(settings[index:index + 8]) for index in range(0, len(settings), 8)]


def escaped(name):
    """A Verilog reference to a name, escaped where it needs to be."""
    return name if re.fullmatch(r"[A-Za-z_]\w*", name) else f"\\{name} "


class Mode:
    """Stimulus of one logic run: reset released early, the register port left on STATUS, clk_ref at
    100 MHz and pre_clk at `pre_frequency`. The gate-level run goes on to `cycles` reference cycles, where the
    sequencer must be in `state`, and the transistor run starts there from the gate-level run's flip-flops."""

    REF_HALF_PS = 5000
    REF_FIRST_PS = 5000
    PRE_FIRST_PS = 3000
    RESET_PS = 32500
    STATUS = 6
    # an instant at least this far from every clock edge
    MARGIN_PS = 1500

    def __init__(self, name, pre_frequency, cycles, state):
        self.name = name
        self.pre_half_ps = round(0.5e12 / pre_frequency)
        self.cycles = cycles
        self.state = state

    def snapshot_ps(self):
        """The first instant after `cycles` reference cycles, midway through clk_ref's low half, where pre_clk
        is low too and no edge of either lies within MARGIN_PS."""
        for cycle in range(self.cycles, self.cycles + 64):
            instant = self.REF_FIRST_PS + 2 * self.REF_HALF_PS * cycle + 1.5 * self.REF_HALF_PS
            phase = (instant - self.PRE_FIRST_PS) % (2 * self.pre_half_ps)
            if self.pre_half_ps + self.MARGIN_PS <= phase <= 2 * self.pre_half_ps - self.MARGIN_PS:
                return int(instant)
        raise MeasurementError(f"no instant with both clocks low near cycle {self.cycles}")

    def edges_ps(self, first, half, start, stop):
        """Rising and falling edge instants of a clock after `start` and before `stop`, as (instant, level)."""
        edges = []
        count = max(0, (start - first) // half)
        while first + count * half < stop:
            instant = first + count * half
            if instant > start:
                edges.append((instant - start, 1 if count % 2 == 0 else 0))
            count += 1
        return edges


def clock_source(edges_ps, vdd, edge=100e-12):
    """PWL of a clock that starts low, with each edge a ramp of `edge` centred on its instant."""
    points = ["0 0"]
    for instant, level in edges_ps:
        middle = instant * 1e-12
        before, after = (0.0, vdd) if level else (vdd, 0.0)
        points += [f"{middle - edge / 2:.6e} {before:.4g}", f"{middle + edge / 2:.6e} {after:.4g}"]
    return "pwl(" + " ".join(points) + ")"


def gate_testbench(ports, flops, mode, nets=(), window_ps=0, vcd="activity.vcd"):
    """Icarus testbench of the gate-level netlist that prints every flip-flop's state, the level of each of
    `nets` and the STATUS read at the mode's snapshot, and with `window_ps` dumps the netlist's activity over
    that long after it and reads STATUS again."""
    buses = {}
    singles = []
    for direction, name in ports:
        found = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        if found:
            buses.setdefault((direction, found.group(1)), []).append(int(found.group(2)))
        else:
            singles.append((direction, name))
    lines = ["`timescale 1ps/1ps", "module power_logic_bench;"]
    for (direction, base), bits in buses.items():
        kind = "reg" if direction == "input" else "wire"
        lines.append(f"    {kind} [{max(bits)}:0] {base};")
    for direction, name in singles:
        lines.append(f"    {'reg' if direction == 'input' else 'wire'} {name};")
    connections = []
    for _, name in ports:
        found = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        connections.append(f".{escaped(name)}({found.group(1)}[{found.group(2)}] )" if found else f".{name}({name})")
    lines.append("    ammolite_ctrl dut (" + ", ".join(connections) + ");")
    snapshot = mode.snapshot_ps()
    lines += [
        "    initial begin",
        "        clk_ref = 0; pre_clk = 0; rst_n = 0; reg_we = 0; reg_wdata = 0;",
        f"        reg_addr = {mode.STATUS};",
        f"        #{mode.RESET_PS} rst_n = 1;",
        "    end",
        f"    initial begin #{mode.REF_FIRST_PS}; forever begin clk_ref = 1; #{mode.REF_HALF_PS}; clk_ref = 0;"
        f" #{mode.REF_HALF_PS}; end end",
        f"    initial begin #{mode.PRE_FIRST_PS}; forever begin pre_clk = 1; #{mode.pre_half_ps}; pre_clk = 0;"
        f" #{mode.pre_half_ps}; end end",
        "    initial begin",
        f"        #{snapshot};",
    ]
    for instance, _ in flops:
        lines.append(f'        $display("state {instance} %b", dut.{escaped(instance)}.Q);')
    for net in nets:
        lines.append(f'        $display("net {net} %b", dut.{escaped(net)});')
    lines.append('        $display("status %b", reg_rdata);')
    if window_ps:
        lines += [f'        $dumpfile("{vcd}");', "        $dumpvars(0, dut);", f"        #{window_ps};",
                  "        $dumpoff;", '        $display("window status %b", reg_rdata);']
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def status_state(text, prefix="status"):
    """The sequencer state and locked bit from the gate-level run's STATUS read."""
    found = re.search(rf"^{prefix} ([01]{{16}})$", text, flags=re.M)
    if not found:
        raise MeasurementError("the gate-level run printed no known STATUS word")
    return int(found.group(1)[-3:], 2), int(found.group(1)[-4])


def logic_deck(title, header, subcircuits, logic, ports, ic_lines, mode, vdd, stop_ps, step=100e-12,
               raw="logic.raw", load=5e-15):
    """A transistor run of the logic from the snapshot on, its supply metered, clocks through 50 ohm into kit
    clock buffers on the logic's own supply, which stand for its clock tree."""
    snapshot = mode.snapshot_ps()
    lines = [title, f".include {header}"]
    lines += [text for _, text in subcircuits.values()]
    lines.append(logic)
    lines += ["vvdd vdd 0 " + f"{vdd:.4g}", "vmeter_logic vdd vdd_logic 0"]
    clocks = {
        "clk_ref": (mode.REF_FIRST_PS, mode.REF_HALF_PS, f"{LIBRARY}__clkbuf_16"),
        "pre_clk": (mode.PRE_FIRST_PS, mode.pre_half_ps, f"{LIBRARY}__clkbuf_4"),
    }
    levels = {"rst_n": 1, "reg_we": 0}
    levels.update({f"reg_addr[{bit}]": (mode.STATUS >> bit) & 1 for bit in range(3)})
    levels.update({f"reg_wdata[{bit}]": 0 for bit in range(16)})
    probes = ["i(vmeter_logic)"]
    for direction, name in ports:
        node = spice_net(name)
        source = re.sub(r"\W", "_", name)
        if direction == "input" and name in clocks:
            first, half, buffer = clocks[name]
            edges = mode.edges_ps(first, half, snapshot, snapshot + stop_ps + 2 * half)
            pins, _ = subcircuits[buffer]
            wiring = {"A": f"{source}_pad", "X": node, "VPWR": "vdd_logic", "VPB": "vdd_logic", "VGND": "0",
                      "VNB": "0"}
            lines += [f"v{source}_source {source}_source 0 {clock_source(edges, vdd)}",
                      f"r{source} {source}_source {source}_pad 50",
                      f"x{source}_buffer " + " ".join(wiring[pin] for pin in pins) + f" {buffer}"]
        elif direction == "input":
            if name not in levels:
                raise MeasurementError(f"the logic has an input {name} that the bench does not drive")
            lines += [f"v{source}_source {source}_source 0 {vdd * levels[name]:.4g}",
                      f"r{source} {source}_source {node} 50"]
        else:
            lines.append(f"cload_{source} {node} 0 {load:.3g}")
            if name.startswith("reg_rdata[") or name == "locked":
                probes.append(f"v({node})")
    lines.append("xlogic " + " ".join(spice_net(name) for _, name in ports) + " vdd_logic 0 ammolite_ctrl")
    lines += ic_lines
    lines += [
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"tran {step / 2:.3e} {stop_ps * 1e-12:.6e} 0 {step:.3e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def final_status(vectors, vdd):
    """State and locked bit read from the transistor run's STATUS word at its last time point."""
    bits = []
    for bit in range(4):
        name = f"v({spice_net(f'reg_rdata[{bit}]')})"
        if name not in vectors:
            raise MeasurementError(f"the logic run lacks {name}")
        bits.append(int(vectors[name][-1] > vdd / 2))
    return bits[0] + 2 * bits[1] + 4 * bits[2], bits[3]


def power_script(liberty, netlist, vcd, clocks, top="ammolite_ctrl", scope="power_logic_bench/dut"):
    """OpenSTA commands that read the mapped netlist and its gate-level activity and report its power."""
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {top}"]
    lines += [f"create_clock -name {name} -period {period_ns:.6g} [get_ports {name}]"
              for name, period_ns in clocks.items()]
    lines += [f"read_vcd -scope {scope} {vcd}", "report_power -digits 6"]
    return "\n".join(lines) + "\n"


def reported_power(text):
    """(internal, switching, leakage, total) in W of the Total line of an OpenSTA power report."""
    found = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, flags=re.M)
    if not found:
        raise MeasurementError("the power report has no Total line")
    try:
        values = [float(value) for value in found.groups()]
    except ValueError:
        raise MeasurementError(f"the power report's Total line is not numeric: {found.group(0)}") from None
    if not all(np.isfinite(values)) or min(values) < 0 or not values[3] > 0:
        raise MeasurementError(f"the power report's Total line reads {values}")
    if abs(sum(values[:3]) - values[3]) > 0.01 * values[3]:
        raise MeasurementError(f"the power report's parts do not add up to its total: {values}")
    return tuple(values)


def flop_deck(title, header, subcircuit, cell, vdd, stop=125e-9, load=2e-15):
    """One flip-flop clocked at 100 MHz through 50 ohm with D low, its supply and its clock pin's charging
    current metered from 20 ns to 120 ns."""
    pins, text = subcircuit
    wiring = {"CLK": "clk", "CLK_N": "clk", "D": "0", "RESET_B": "high", "SET_B": "high", "VGND": "0",
              "VNB": "0", "VPB": "vdd_cell", "VPWR": "vdd_cell", "Q": "q"}
    missing = [pin for pin in pins if pin not in wiring]
    if missing:
        raise MeasurementError(f"{cell} has pins {missing} that the flip-flop run does not drive")
    return "\n".join([
        title, f".include {header}", text,
        f"vvdd vdd 0 {vdd:.4g}", "vmeter vdd vdd_cell 0", f"vhigh high 0 {vdd:.4g}",
        f"vclk clk_source 0 pulse(0 {vdd:.4g} 5n 100p 100p 4.9n 10n)", "rclk clk_source clk_pad 50",
        "vclkmeter clk_pad clk 0",
        f"xflop " + " ".join(wiring[pin] for pin in pins) + f" {cell}",
        f"cq q 0 {load:.3g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 20p",
        "meas tran flop_supply_a avg i(vmeter) from=20n to=120n",
        "let clock_charging = i(vclkmeter) * (i(vclkmeter) gt 0)",
        "meas tran flop_clock_a avg clock_charging from=20n to=120n",
        ".endc",
        ".end",
    ]) + "\n"


def flop_currents(text):
    """(supply, clock pin charging) currents in A that the flip-flop run measured."""
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", text, flags=re.M) for name in ("flop_supply_a", "flop_clock_a")}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise MeasurementError(f"the flip-flop run printed no {', '.join(missing)}")
    values = [float(match.group(1)) for match in found.values()]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise MeasurementError(f"the flip-flop run measured {values}")
    return tuple(values)


def total_power(blocks, logic):
    """The IP's power: every block of the loop plus the logic in whichever mode draws more."""
    if not blocks or not logic:
        raise MeasurementError("the total needs the loop's blocks and the logic's modes")
    values = list(blocks.values()) + list(logic.values())
    if not all(np.isfinite(values)) or min(values) < 0:
        raise MeasurementError(f"a supply power is negative or not finite: {values}")
    return sum(blocks.values()) + max(logic.values())
