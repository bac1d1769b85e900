"""Decks of the whole loop: the top subcircuit with a chosen view of each block, its stimulus and its probes."""

import os
import re
import resource
import subprocess
from pathlib import Path

from ammolite.measure import MeasurementError, read_raw

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ("bias", "injpulse", "ring", "div2", "div45", "pfd", "cp", "lpf", "outbuf", "pre32")
BEHAVIOURAL = {name: f"{name}_beh" for name in BLOCKS}
BEHAVIOURAL_FILES = ("behavioural/ring_beh.spice", "behavioural/dividers_beh.spice", "behavioural/loop_beh.spice")

PROBES = ("ref", "xtop.refd", "xtop.fb", "xtop.inj", "clk_out", "xtop.out_div", "xtop.up", "xtop.dn", "xtop.vctrl")

FREF = 100e6
KICK = 0.3e-9


def top_text(views):
    """The top subcircuit with the blocks named in `views` swapped for their behavioural subcircuits."""
    text = (ROOT / "top" / "ammolite.spice").read_text()
    for block, view in views.items():
        text = re.sub(rf"^(x\w+ .*) {block}$", rf"\1 {view}", text, flags=re.MULTILINE)
    return text


def reference_pwl(edges, high, edge_time=100e-12, period=1 / FREF):
    """A reference clock whose rising edges start at `edges`, high for half a period.

    A short pulse at KICK comes first: its injection starts the ring, whose operating point is balanced.
    """
    points = ["0 0", f"{KICK:.6e} 0", f"{KICK + edge_time:.6e} {high}", f"{KICK + 4 * edge_time:.6e} {high}",
              f"{KICK + 5 * edge_time:.6e} 0"]
    for start in edges:
        fall = start + period / 2
        points += [f"{start:.6e} 0", f"{start + edge_time:.6e} {high}", f"{fall:.6e} {high}",
                   f"{fall + edge_time:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def band_bits(code):
    return [(code >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def loop_deck(title, header, netlist, views, vdd, band, vctrl, ref_edges, stop, controls,
              step=20e-12, fine_from=None, fine_step=5e-12, raw="loop.raw", probes=PROBES):
    """Text of one loop run. `controls` maps en, inj_en, ftl_en, preset, nsel, pre_rst to 0/1 or a PWL string for div_rst."""
    lines = [title, f".include {header}", f".include {netlist}"]
    if any(view != block for block, view in views.items()):
        lines += [f".include {ROOT / name}" for name in BEHAVIOURAL_FILES]
    lines.append(top_text(views))
    lines += [
        f"vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 {reference_pwl(ref_edges, vdd)}",
        "rref refsrc ref 50",
    ]
    for name in ("en", "inj_en", "ftl_en", "preset", "nsel", "div_rst", "pre_rst"):
        value = controls[name]
        source = value if isinstance(value, str) else f"dc {vdd * value}"
        lines.append(f"v{name} {name} 0 {source}")
    for bit, level in zip((5, 4, 3, 2, 1, 0), band_bits(band)):
        lines.append(f"vband{bit} band{bit} 0 dc {vdd * level}")
    lines += [
        "xtop vdd 0 ref en inj_en ftl_en preset nsel div_rst pre_rst band5 band4 band3 band2 band1 band0 clk_out pre_clk"
        " ammolite",
        "* clock spine: 500 um of 2 um met3 in five sections, 0.5 pF of clock pins at the far end",
        "rspine1 clk_out spine1 2.5",
        "cspine1 spine1 0 20f",
        "rspine2 spine1 spine2 2.5",
        "cspine2 spine2 0 20f",
        "rspine3 spine2 spine3 2.5",
        "cspine3 spine3 0 20f",
        "rspine4 spine3 spine4 2.5",
        "cspine4 spine4 0 20f",
        "rspine5 spine4 spine5 2.5",
        "cspine5 spine5 0 20f",
        "cpins spine5 0 0.5p",
        "cprelogic pre_clk 0 3f",
    ]
    if fine_from is not None:
        lines += [
            "* time points every fine_step from fine_from on, where the spur is read",
            f"vfine fine 0 pulse(0 1 {fine_from:.6e} {fine_step:.3e} {fine_step:.3e} 0 {2 * fine_step:.3e})",
            "rfine fine 0 1meg",
        ]
    settings = {"xtop.vctrl": vctrl, "xtop.xlpf.zero": vctrl}
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in settings.items()))
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Run one deck with ngspice in `folder`; return (time, vectors, cpu seconds)."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(re.sub(r"^write \S+$", f"write {raw.name}", deck_text, flags=re.MULTILINE))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower() and "no error" not in result.stderr.lower():
        raise MeasurementError(f"ngspice failed on {deck}: see {log}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    time, vectors = read_raw(raw)
    if os.environ.get("AMMOLITE_KEEP_RAW") != "1":
        raw.unlink()
    return time, vectors, seconds


def ring_deck(title, header, netlist, views, vdd, band, vctrl, stop, step=20e-12, raw="ring.raw"):
    """Free-running ring with its bias and its real loads, vctrl held by a bench source."""
    ring = views.get("ring", "ring")
    lines = [title, f".include {header}", f".include {netlist}"]
    if any(view != block for block, view in views.items()):
        lines += [f".include {ROOT / name}" for name in BEHAVIOURAL_FILES]
    lines += [
        f"vvdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vlow low 0 0",
        f"vctrl vctrl 0 {vctrl:.6g}",
        f"xbias vdd 0 en ibias_cp ibias_ring vpreset {views.get('bias', 'bias')}",
        "vcp_load vdd ibias_cp 0.6",
    ]
    for bit, level in zip((5, 4, 3, 2, 1, 0), band_bits(band)):
        lines.append(f"vband{bit} band{bit} 0 dc {vdd * level}")
    lines += [
        "* one injection pulse starts the ring, whose operating point is the balanced one",
        f"vkick kick 0 pwl(0 0 {KICK:.3e} 0 {KICK + 50e-12:.3e} {vdd} {KICK + 250e-12:.3e} {vdd} {KICK + 300e-12:.3e} 0)",
        f"xring vdd 0 vctrl ibias_ring band5 band4 band3 band2 band1 band0 kick out_div out_pre out_buf vbp vbn {ring}",
        f"xdiv2 vdd 0 out_div low div2_out {views.get('div2', 'div2')}",
        f"xdiv45 vdd 0 div2_out en low fb {views.get('div45', 'div45')}",
        f"xpre32 vdd 0 out_pre low pre_clk {views.get('pre32', 'pre32')}",
        f"xoutbuf vdd 0 out_buf clk_out {views.get('outbuf', 'outbuf')}",
        "cspine clk_out 0 0.6p",
        "cfb fb 0 3f",
        "cprelogic pre_clk 0 3f",
    ]
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(out_div)",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
