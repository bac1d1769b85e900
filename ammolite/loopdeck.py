"""Decks of the whole loop: the top subcircuit with a chosen view of each block, its stimulus and its probes."""

import os
import re
import resource
import subprocess
from pathlib import Path

from ammolite import memo
from ammolite.measure import MeasurementError, read_raw, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ("bias", "injpulse", "ring", "div2", "div45", "pfd", "cp", "lpf", "outbuf", "pre32")
BEHAVIOURAL = {name: f"{name}_beh" for name in BLOCKS}
BEHAVIOURAL_FILES = ("behavioural/ring_beh.spice", "behavioural/dividers_beh.spice", "behavioural/loop_beh.spice")

PROBES = ("ref", "xtop.refd", "xtop.fb", "xtop.inj", "clk_out", "xtop.out_div", "xtop.up", "xtop.dn", "xtop.vctrl",
          "xtop.xlpf.zero")

FREF = 100e6
KICK = 0.3e-9


def top_text(views):
    """The top subcircuit with the blocks named in `views` swapped for their behavioural subcircuits."""
    text = (ROOT / "top" / "ammolite.spice").read_text()
    for block, view in views.items():
        text = re.sub(rf"^(x\w+ .*) {block}$", rf"\1 {view}", text, flags=re.MULTILINE)
    return text


def clock_points(edges, high, edge_time, period):
    """PWL points of a clock whose rising edges start at `edges`, high for half a period."""
    points = []
    for start in edges:
        fall = start + period / 2
        points += [f"{start:.6e} 0", f"{start + edge_time:.6e} {high}", f"{fall:.6e} {high}",
                   f"{fall + edge_time:.6e} 0"]
    return points


def clock_pwl(edges, high, edge_time=50e-12, period=1 / FREF):
    return "pwl(" + " ".join(["0 0"] + clock_points(edges, high, edge_time, period)) + ")"


def driver_lines(name):
    """The clock `name`_source through 50 ohm and two kit inverters onto `name`, because a PFD's drivers are
    gates."""
    return [
        f"rsource_{name} {name}_source {name}_pad 50",
        f"xdrive1n_{name} {name}_mid {name}_pad 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 "
        "pd=1.88 ps=1.88",
        f"xdrive1p_{name} {name}_mid {name}_pad vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 "
        "pd=2.58 ps=2.58",
        f"xdrive2n_{name} {name} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 "
        "pd=1.88 ps=1.88",
        f"xdrive2p_{name} {name} {name}_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 "
        "pd=2.58 ps=2.58",
        f"cw_{name} {name} 0 10f",
    ]


def reference_pwl(edges, high, edge_time=100e-12, period=1 / FREF):
    """A reference clock whose rising edges start at `edges`, high for half a period.

    A short pulse at KICK comes first: its injection starts the ring, whose operating point is balanced.
    """
    points = ["0 0", f"{KICK:.6e} 0", f"{KICK + edge_time:.6e} {high}", f"{KICK + 4 * edge_time:.6e} {high}",
              f"{KICK + 5 * edge_time:.6e} 0"]
    return "pwl(" + " ".join(points + clock_points(edges, high, edge_time, period)) + ")"


def band_bits(code):
    return [(code >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def loop_circuit(title, header, netlist, views, vdd, band, vctrl, ref_edges, controls, stepped_edges=None):
    """Lines of the whole loop with its stimulus, without an analysis. `controls` maps en, inj_en, ftl_en,
    preset, nsel, div_rst and pre_rst to 0/1 or a PWL string.

    With `stepped_edges`, the reference source follows those edges once the source vstep is altered to 1. The
    two edge lists are low together between their edges, where the switch-over is made.
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    if any(view != block for block, view in views.items()):
        lines += [f".include {ROOT / name}" for name in BEHAVIOURAL_FILES]
    lines.append(top_text(views))
    lines.append(f"vvdd vdd 0 {vdd}")
    if stepped_edges is None:
        lines.append(f"vrefsrc refsrc 0 {reference_pwl(ref_edges, vdd)}")
    else:
        lines += [
            f"vrefsrc_held refsrc_held 0 {reference_pwl(ref_edges, vdd)}",
            f"vrefsrc_stepped refsrc_stepped 0 {reference_pwl(stepped_edges, vdd)}",
            "vstep step 0 dc 0",
            "brefsrc refsrc 0 v = v(refsrc_held) + (v(refsrc_stepped) - v(refsrc_held)) * v(step)",
        ]
    lines.append("rref refsrc ref 50")
    for name in ("en", "inj_en", "ftl_en", "preset", "nsel", "div_rst", "pre_rst"):
        value = controls[name]
        source = value if isinstance(value, str) else f"dc {vdd * value}"
        lines.append(f"v{name} {name} 0 {source}")
    for bit, level in zip((5, 4, 3, 2, 1, 0), band_bits(band)):
        lines.append(f"vband{bit} band{bit} 0 dc {vdd * level}")
    lines += [
        "xtop vdd 0 ref en inj_en ftl_en preset nsel div_rst pre_rst band5 band4 band3 band2 band1 band0 clk_out pre_clk"
        " ammolite",
        "* clock spine: 500 um of 2 um met4 in five sections, as benches/outbuf.sp draws it (make spine-wire),",
        "* 0.5 pF of clock pins at the far end",
        ".param spine_r = {rm4*500/(2 + tol_m4*1e6) + (rcvia + rcvia2 + rcvia3)/12}",
        ".param spine_c = {rm4 > 0.05 ? 252e-15 : (rm4 < 0.044 ? 120e-15 : 168e-15)}",
        "rspine1 clk_out spine1 {spine_r/5}",
        "cspine1 spine1 0 {spine_c/5}",
        "rspine2 spine1 spine2 {spine_r/5}",
        "cspine2 spine2 0 {spine_c/5}",
        "rspine3 spine2 spine3 {spine_r/5}",
        "cspine3 spine3 0 {spine_c/5}",
        "rspine4 spine3 spine4 {spine_r/5}",
        "cspine4 spine4 0 {spine_c/5}",
        "rspine5 spine4 spine5 {spine_r/5}",
        "cspine5 spine5 0 {spine_c/5}",
        "cpins spine5 0 0.5p",
        "* the counter's flip-flop clock pins (about 22) and their wire",
        "cprelogic pre_clk 0 40f",
    ]
    settings = {"xtop.vctrl": vctrl, "xtop.xlpf.zero": vctrl}
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in settings.items()))
    # klu reads the same edges as the default solver to below a femtosecond, in about two thirds the time
    lines.append(".options method=trap klu")
    return lines


def loop_deck(title, header, netlist, views, vdd, band, vctrl, ref_edges, stop, controls, step=20e-12,
              raw="loop.raw", probes=PROBES):
    """Text of one loop run in batch mode, every time step at most `step`."""
    lines = loop_circuit(title, header, netlist, views, vdd, band, vctrl, ref_edges, controls)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name, remember=False):
    """Run one deck with ngspice in `folder`; return (time, vectors, cpu seconds).

    With `remember`, a run of the same deck that another bench of this signoff run made is read back instead
    (ammolite/memo.py), and the seconds are zero."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(re.sub(r"^write \S+$", f"write {raw.name}", deck_text, flags=re.MULTILINE))
    log = folder / f"{name}.log"
    # the run's CPU is read from its own exit, so runs of other threads do not count in it
    result = memo.simulate(deck.name, folder) if remember else memo.execute(deck.name, folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower() and "no error" not in result.stderr.lower():
        raise MeasurementError(f"ngspice failed on {deck}: see {log}")
    seconds = result.seconds
    time, vectors = read_raw(raw)
    if os.environ.get("AMMOLITE_KEEP_RAW") != "1":
        raw.unlink()
    return time, vectors, seconds


def ring_circuit(title, header, netlist, views, vdd, band, vctrl):
    """Lines of the free-running ring with its bias and its real loads, vctrl held by a bench source."""
    ring = views.get("ring", "ring")
    lines = [title, f".include {header}", f".include {netlist}"]
    if any(view != block for block, view in views.items()):
        lines += [f".include {ROOT / name}" for name in BEHAVIOURAL_FILES]
    lines += [
        f"vvdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        # pre32 runs from 1 ns, the start that its reset gives it in the IP: at the operating point the ring
        # sits balanced, and a static clock leaves pre32's dynamic nodes to leakage
        # (doc/notes/loop-prescaler-operating-point.md)
        f"vpre_rst pre_rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        f"vctrl vctrl 0 {vctrl:.6g}",
        f"xbias vdd 0 en ibias_cp ibias_ring ibias_tune vpreset {views.get('bias', 'bias')}",
        "vcp_load vdd ibias_cp 0.6",
    ]
    for bit, level in zip((5, 4, 3, 2, 1, 0), band_bits(band)):
        lines.append(f"vband{bit} band{bit} 0 dc {vdd * level}")
    lines += [
        "* one injection pulse starts the ring, whose operating point is the balanced one",
        f"vkick kick 0 pwl(0 0 {KICK:.3e} 0 {KICK + 50e-12:.3e} {vdd} {KICK + 250e-12:.3e} {vdd} {KICK + 300e-12:.3e} 0)",
        f"xring vdd 0 vctrl vpreset ibias_ring ibias_tune band5 band4 band3 band2 band1 band0 kick out_div out_pre out_buf vbp vbn ring1 ring2 ring3 {ring}",
        "* the dividers are held in reset, as in the band search; a free-running div45 with a static clock",
        "* leaves its dynamic nodes to leakage, and at ff_m40c_1v89 the operating point then fails",
        f"xdiv2 vdd 0 out_div en div2_out {views.get('div2', 'div2')}",
        f"xdiv45 vdd 0 div2_out out_div en en fb {views.get('div45', 'div45')}",
        f"xpre32 vdd 0 out_pre pre_rst pre_clk {views.get('pre32', 'pre32')}",
        f"xoutbuf vdd 0 out_buf clk_out {views.get('outbuf', 'outbuf')}",
        "cspine clk_out 0 0.6p",
        "cfb fb 0 3f",
        "* the counter's flip-flop clock pins (about 22) and their wire",
        "cprelogic pre_clk 0 40f",
        ".options method=trap klu",
    ]
    return lines


def ring_deck(title, header, netlist, views, vdd, band, vctrl, stop, step=20e-12, raw="ring.raw"):
    """Free-running ring deck of one run."""
    lines = ring_circuit(title, header, netlist, views, vdd, band, vctrl)
    lines += [
        ".control",
        "set num_threads=1",
        "save v(out_div)",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode that keeps its circuit between runs, which saves the 12 s of model
    parsing that each new process costs."""

    FAILURES = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small")

    def __init__(self, lines, folder, name):
        self.folder = Path(folder)
        self.name = name
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command(["set num_threads=1", "set noaskquit"])

    def command(self, lines):
        """Send control lines and return what ngspice printed for them."""
        self.count += 1
        marker = f"ammolite_session_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasurementError(f"ngspice session {self.name} ended: see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise MeasurementError(f"ngspice session {self.name} ended: see {self.log.name}")
        text = "".join(output)
        if self.FAILURES.search(text):
            raise MeasurementError(f"ngspice failed in session {self.name}: see {self.log.name}")
        return text

    def transient(self, name, sources, step, stop, probes):
        """Set dc sources, run a transient and return (time, {probe: vector})."""
        table = self.folder / f"{name}.txt"
        if table.exists():
            table.unlink()
        lines = [f"alter {source} dc = {value:.6g}" for source, value in sources.items()]
        lines += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"wrdata {table.name} " + " ".join(probes),
                  "destroy all"]
        self.command(lines)
        time, vectors = read_wrdata(table, list(probes))
        if os.environ.get("AMMOLITE_KEEP_RAW") != "1":
            table.unlink()
        return time, vectors

    def close(self):
        """End the process; returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime + after.ru_stime) - (self.before.ru_utime + self.before.ru_stime)


class Staged:
    """One loop run in its own ngspice session, paused where the bench asks so that it can read the cycles so
    far and choose how far to go.

    A pause puts a time point where it falls, after which ngspice takes one backward-Euler step, as it does at
    every corner of the reference source's PWL.
    """

    def __init__(self, lines, folder, name, step, stop, probes=PROBES):
        self.session = Session(lines, folder, name)
        self.name = name
        self.step = step
        self.stop = stop
        self.probes = [f"v({probe})" for probe in probes]
        self.started = False
        self.session.command(["save " + " ".join(self.probes)])

    def run_to(self, instant):
        """Simulate on to the first time point after `instant`, or to the end, and return every point so far."""
        lines = ["delete all"] if self.started else []
        if instant < self.stop:
            lines.append(f"stop when time > {instant:.6e}")
        lines.append("resume" if self.started else f"tran {self.step:.3e} {self.stop:.6e} 0 {self.step:.3e}")
        self.started = True
        self.session.command(lines)
        return self.read()

    def alter(self, source, value):
        self.session.command([f"alter {source} dc = {value:.6g}"])

    def read(self):
        raw = self.session.folder / f"{self.name}.raw"
        if raw.exists():
            raw.unlink()
        self.session.command([f"write {raw.name} " + " ".join(self.probes)])
        time, vectors = read_raw(raw)
        if os.environ.get("AMMOLITE_KEEP_RAW") != "1":
            raw.unlink()
        return time, vectors

    def close(self):
        """End the session; returns its CPU seconds."""
        return self.session.close()
