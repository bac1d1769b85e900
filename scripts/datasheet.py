"""Write doc/datasheet.md from the report that a signoff run leaves, adding where each figure comes from.

    python3 scripts/datasheet.py build/signoff/ammolite/report.json "signoff run of commit abc1234"
        [EARLIER_REPORT "label of the earlier run"]

With an earlier report, its figures stand in a column of their own beside the new ones, for comparison. The
drawn ring's own configuration is read from ring/report.json beside the given report.
"""

import inspect
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ammolite import cosim  # noqa: E402

SOURCES = {
    "ring": "extracted ring, ring bench",
    "drift": "extracted ring with the bias block, drift bench",
    "settle": "extracted ring in the whole transistor loop, settle bench",
    "corner": "extracted ring in the transistor loop, corner bench",
    "power": "extracted ring in the transistor loop; logic from the kit's Liberty with its gate-level activity",
    "model": "model fitted to the extracted ring",
    "agree": "model and transistor loop with the extracted ring",
    "logic": "RTL with model",
    "reset": "RTL in Icarus",
    "flow": "logic flow",
    "bias": "schematic, bias bench",
    "dividers": "schematic, dividers bench",
    "pfdcp": "schematic, pfdcp bench",
    "pumprange": "schematic, pumprange bench",
    "outbuf": "schematic, outbuf bench",
    "injpulse": "schematic with the extracted ring, injpulse bench",
    "prc": "schematic with the extracted ring, prc bench",
}

PINS = """## Pins

The IP is the analog top (subcircuit ammolite) and the control logic (module ammolite_ctrl) joined as below.
The reset values hold while rst_n is low.

| pin | direction | function | domain | reset |
|---|---|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % and ground of every block | | |
| en | input | bias enable, 1 in operation | static | |
| ref | input | 100 MHz reference to injpulse, also clk_ref of the logic | reference | |
| rst_n | input | asynchronous reset of the logic, active low | asynchronous, released on clk_ref | |
| reg_addr[2:0], reg_wdata[15:0], reg_we | input | register port | clk_ref, rising | |
| reg_rdata[15:0] | output | register read data, one clk_ref cycle after reg_addr | clk_ref | 0 |
| clk_out | output | N·fref to the 0.5 pF clock spine | ring | |
| locked | output | lock declared | clk_ref | 0 |
| alarm | output | frequency alarm of the monitor | clk_ref | 0 |
| ref_lost | output | no reference seen by the watchdog for two windows | pre_clk | 0 |

| internal net | from | to | function | domain | reset |
|---|---|---|---|---|---|
| band[5:0] | logic | ring, injpulse | band code, a higher code is slower | clk_ref | 32 |
| inj_en | logic | injpulse | injection enable, changes on the falling clk_ref edge | clk_ref, falling | 0 |
| ftl_en | logic | cp | 1 closes the tracking loop | clk_ref | 0 |
| preset | logic | cp | 1 holds vctrl at vpreset | clk_ref | 1 |
| nsel | logic | div45, injpulse | 1 selects N = 10, 0 selects N = 8 | clk_ref | 1 |
| div_rst | logic | div2, div45 | holds the feedback divider in reset | clk_ref | 1 |
| pre_rst | logic | pre32 | the inverse of rst_n | asynchronous | 1 |
| pre_clk | pre32 | logic | ring frequency / 32, the counter's clock | ring / 32 | |
"""


JITTER_BUDGET = (
    ("ring, high-passed by injection", "jitter_ring_ps", 3.0),
    ("injection path", "jitter_injection_ps", 1.0),
    ("output buffer", "jitter_outbuf_ps", 0.8),
    ("tracking loop and divider", "jitter_loop_ps", 0.6),
)


def conditions():
    """What a row's figure holds beside its corner, where the row's run fixes more than the corner."""
    delay = inspect.signature(cosim.forced_scenario).parameters["delay"].default
    # the figure holds for that one phase of the monitor's 512-cycle count window
    return {"monitor_detect": f"output forced {delay * 1e6:g} us after lock"}


def where(item):
    """The corner (and sample) of a row's worst figure, from the report's text of the item."""
    match = re.search(r"\) at ([^\s;]+(?: sample \d+)?)", item["text"])
    return match.group(1) if match else ""


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "none"


def main():
    if len(sys.argv) not in (3, 5):
        raise SystemExit(__doc__)
    report, run = sys.argv[1], sys.argv[2]
    earlier, earlier_run = (json.loads(Path(sys.argv[3]).read_text())["figures"], sys.argv[4]) if len(sys.argv) == 5 else (None, None)
    data = json.loads(Path(report).read_text())
    items = data["checks"]["spec"]["items"]
    figures = data["figures"]
    specs = {}
    for name in ("signoff/ammolite.limits.toml", "signoff/ammolite.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            specs[spec["name"]] = spec
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"ammolite:spec:(\S+)\s+(.*)", line)
        if match:
            pending[match.group(1)] = match.group(2)
    out = [
        "# ammolite-clock datasheet",
        "",
        f"Generated by scripts/datasheet.py from the report of the {run}. The figure is the worst over the",
        "corners and samples of its row. Every open row is in signoff/pending, with the reason given below.",
        "",
    ]
    if earlier is None:
        out += ["| row | limit | worst | at | unit | status | source |", "|---|---|---|---|---|---|---|"]
    else:
        out += [f"The column 'before' holds each row's worst figure in the {earlier_run}, for comparison.", "",
                "| row | limit | worst | at | before | unit | status | source |", "|---|---|---|---|---|---|---|---|"]
    notes = []
    held = conditions()
    for item in items:
        name = item["name"]
        spec = specs[name]
        bench = spec["figure"].split(".")[0]
        value = figures.get(f"spec.{name}")
        worst = "" if value is None else f"{value:.4g}"
        status = {"pass": "met"}.get(item["status"], "open" if name in pending else item["status"])
        if spec.get("stretch"):
            status = f"stretch, {status}"
        if name in pending:
            notes.append(f"- {name}: {pending[name]}")
        columns = [name, limit(spec), worst, ", ".join(part for part in (where(item), held.get(name)) if part)]
        if earlier is not None:
            before = earlier.get(f"spec.{name}")
            columns.append("" if before is None else f"{before:.4g}")
        columns += [spec.get("unit", ""), status, SOURCES.get(bench, bench)]
        out.append("| " + " | ".join(columns) + " |")
    if notes:
        out += ["", "## Open rows", ""] + notes
    out += ring_table(Path(report).parent.parent / "ring" / "report.json")
    out += jitter_table(Path(report).parent / "spec" / "model" / "tt_27c_1v80")
    out += spur_table(Path(report).parent / "spec" / "corner")
    out += power_table(Path(report).parent / "spec" / "power")
    out += [""] + PINS.strip().splitlines()
    out += cpu_table(Path(report).parent / "spec")
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(out) + "\n")


def printed(folder):
    """Every 'name = number' line of a run's command.log, the last value of each name."""
    values = {}
    for name, value in re.findall(r"(?m)^([a-z0-9_]+) = (\S+)$", (folder / "command.log").read_text()):
        values[name] = float(value)
    return values


def ring_table(report):
    """The drawn ring's own configuration: its checks and its row."""
    if not report.exists():
        raise SystemExit(f"{report} is missing: run signoff/ring.toml first")
    data = json.loads(report.read_text())
    lines = ["", "## Drawn ring", "",
             f"signoff/ring.toml judges the ring's layout alone (verdict {data['verdict']}).", "",
             "| check | item | status | result |", "|---|---|---|---|"]
    for check in ("drc", "lvs", "pex", "spec", "faults"):
        for item in data["checks"].get(check, {}).get("items", []):
            lines.append(f"| {check} | {item['name']} | {item['status']} | {item.get('text', '')} |")
    return lines


def jitter_table(folder):
    """Random jitter by source of the model bench at typical against the architecture's budget."""
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing")
    values = printed(folder)
    lines = ["", "## Random jitter by source", "",
             "Estimated from the extracted ring's impulse sensitivity (charge kicks in one transient) and the",
             "device noise that .noise gives at bias points across the cycle, with the injection's discrete-time",
             "high-pass, integrated from 10 kHz to 50 MHz at 1.0 GHz and tt_27c_1v80. The reference is taken as",
             "noiseless. ngspice has no periodic noise analysis and its devices are silent in transient, so every",
             "figure is an estimate from simulated sensitivities and device noise.", "",
             "| source | ps rms | budget (ps rms) |", "|---|---|---|"]
    for label, name, budget in JITTER_BUDGET:
        if name not in values:
            raise SystemExit(f"the model run at typical printed no {name}")
        lines.append(f"| {label} | {values[name]:.2f} | {budget:.1f} |")
    if "jitter_rms_ps" not in values:
        raise SystemExit("the model run at typical printed no jitter_rms_ps")
    lines.append(f"| total, root sum of squares | {values['jitter_rms_ps']:.2f} | 3.4 (limit 8, stretch 6) |")
    return lines


SPUR_AGREEMENT_DB = 3
SPUR_COLUMNS = (("kvco_balance", "_mhz_per_v", "{:.1f}"), ("ripple", "_uv", "{:.3f}"), ("spur_fm", "_dbc", "{:.1f}"),
                ("correction", "_ps", "{:+.2f}"), ("spur_correction", "_dbc", "{:.1f}"), ("spur", "_dbc", "{:.1f}"))


def spur_table(corner):
    """The FM estimate from the control-voltage ripple beside the correction's own estimate and the simulated
    spur, for every corner run of the report."""
    if not corner.is_dir():
        raise SystemExit(f"{corner} holds no corner runs")
    rows = []
    lines = ["", "## Reference spur", "",
             "The corner bench reads every figure below from the same ten cycles of the transistor loop at its",
             "balance point. Kvco is the slope of the ring's tuning curve (nine points, monotone piecewise cubic) at",
             "the balance vctrl, Vm the amplitude of the 100 MHz tone on vctrl, and the FM estimate",
             "Kvco·Vm/(4π·fref) with Kvco in rad/s/V. The correction's estimate is 20·log10(f0·ε) for the mean",
             "correction ε that the injection applies every reference cycle.", "",
             "| run | N | Kvco (MHz/V) | Vm (uV) | FM estimate (dBc) | ε (ps) | 20·log10(f0·ε) (dBc) | simulated spur (dBc) |",
             "|---|---|---|---|---|---|---|---|"]
    for run in sorted(path for path in corner.iterdir() if path.is_dir()):
        values = printed(run)
        for ratio, suffix in ((10, ""), (8, "_n8")):
            names = [stem + suffix + unit for stem, unit, _ in SPUR_COLUMNS]
            if not any(name in values for name in names):
                continue
            missing = [name for name in names if name not in values]
            if missing:
                raise SystemExit(f"{run.name}: the corner run printed no {', '.join(missing)}")
            cells = [form.format(values[name]) for name, (_, _, form) in zip(names, SPUR_COLUMNS)]
            lines.append(f"| {run.name} | {ratio} | " + " | ".join(cells) + " |")
            rows.append((f"{run.name} at N = {ratio}", values[names[2]], values[names[4]], values[names[5]]))
    if not rows:
        raise SystemExit(f"{corner} holds no corner run with the spur figures")
    return lines + ["", spur_mechanism(rows)]


def spur_mechanism(rows):
    """One sentence on what sets the spur, from (run, FM estimate, correction's estimate, simulated spur)."""
    near = [run for run, _, correction, spur in rows if abs(correction - spur) <= SPUR_AGREEMENT_DB]
    far = [run for run, _, correction, spur in rows if abs(correction - spur) > SPUR_AGREEMENT_DB]
    below = [spur - fm for _, fm, _, spur in rows]
    text = (f"In {len(near)} of {len(rows)} runs the correction's own estimate lies within {SPUR_AGREEMENT_DB:g} dB "
            "of the simulated spur, so the injection's standing correction sets the spur there.")
    if far:
        excess = [spur - correction for run, _, correction, spur in rows if run in far]
        names = far[0] if len(far) == 1 else ", ".join(far[:-1]) + " and " + far[-1]
        text += (f" In {names} the simulated spur lies {min(excess):.1f} to {max(excess):.1f} dB above that estimate, "
                 "so another mechanism adds to it there, which these runs do not identify.")
    return text + (f" The FM estimate lies {min(below):.0f} to {max(below):.0f} dB below the simulated spur in every "
                   "run, so the ripple on vctrl does not set it.")


# the architecture's budget at 1.0 GHz and typical: (line, printed figures that it sums, mW)
POWER_BUDGET = (
    ("ring with taps", ("ring_mw",), 3.0),
    ("output buffer and 0.5 pF spine", ("outbuf_mw",), 2.8),
    ("dividers and prescaler", ("div2_mw", "div45_mw", "pre32_mw"), 1.0),
    ("injpulse, pfd, cp, bias", ("injpulse_mw", "pfd_mw", "cp_mw", "bias_mw"), 0.5),
    ("logic at 100 MHz, the larger of search and mission", ("logic_mw",), 0.8),
)


def power_table(spec):
    """Power by block of the power bench's run against the architecture's budget."""
    runs = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not runs:
        raise SystemExit(f"{spec} holds no power run")
    lines = ["", "## Power", "",
             "The power bench measures each block's supply current in the transistor loop, locked at 1.0 GHz with",
             "the output buffer driving the 0.5 pF spine, over ten reference cycles. The synthesised logic's power",
             "comes from the kit's Liberty with the activity of its gate-level netlist over one count window at",
             "100 MHz, in the band search and in mission mode, without a clock tree. The budget is the",
             "architecture's.", "",
             "| run | part | measured (mW) | budget (mW) |", "|---|---|---|---|"]
    for run in runs:
        values = printed(run)
        if "logic_search_mw" in values and "logic_mission_mw" in values:
            values["logic_mw"] = max(values["logic_search_mw"], values["logic_mission_mw"])
        missing = [name for _, names, _ in POWER_BUDGET for name in names if name not in values]
        if missing or "total_mw" not in values:
            raise SystemExit(f"{run.name}: the power run printed no {', '.join(missing or ['total_mw'])}")
        for part, names, budget in POWER_BUDGET:
            lines.append(f"| {run.name} | {part} | {sum(values[name] for name in names):.3f} | {budget:g} |")
        budget = sum(budget for _, _, budget in POWER_BUDGET)
        lines.append(f"| {run.name} | total | {values['total_mw']:.3f} | {budget:g} |")
    for run in runs:
        values = printed(run)
        if "flop_transistor_uw" not in values or "flop_liberty_uw" not in values:
            raise SystemExit(f"{run.name}: the power run printed no flip-flop check")
        lines += ["", f"In {run.name} one sky130_fd_sc_hd__dfrtp_1, the cell of most of the logic's flip-flops, "
                  f"draws {values['flop_transistor_uw']:.2f} uW at 100 MHz on transistors (its supply and its clock "
                  f"pin's charge) against {values['flop_liberty_uw']:.2f} uW from the Liberty, so the logic's "
                  "figure above is likely high rather than low."]
    return lines


def cpu_seconds(folder):
    """CPU time that a bench run printed, or the elapsed time of a plain deck; None where neither is found."""
    command = folder / "command.log"
    if command.exists():
        text = command.read_text()
        found = re.findall(r"(?m)^cpu_total_s = (\S+)$", text) or re.findall(r"(?m)^cpu_s = (\S+)$", text)
        found = found or re.findall(r"(?m)^# (\S+) s of CPU in all$", text) or re.findall(r"(?m)cpu (\S+) s$", text)
        found = found or re.findall(r"(?m)^# cpu (\S+) s in ", text)
        return float(found[-1]) if found else None
    run = folder / "run.log"
    if run.exists():
        found = re.findall(r"Total elapsed time \(seconds\) = (\S+)", run.read_text())
        return float(found[-1]) if found else None
    return None


def cpu_table(spec):
    """One line for each run of each bench, with its CPU time, from the run folders beside the report."""
    lines = ["", "## CPU time", "",
             "CPU time of each run in the same signoff run, one thread, as the bench printed it (elapsed time for a",
             "plain deck). A run that printed neither is left blank.", "",
             "| bench | run | seconds |", "|---|---|---|"]
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = cpu_seconds(run)
            lines.append(f"| {bench.name} | {run.name} | {'' if seconds is None else f'{seconds:.0f}'} |")
    return lines


if __name__ == "__main__":
    main()
