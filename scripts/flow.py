#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ammolite_ctrl"
PLATFORM = "sky130hd"
SDC = ROOT / "flow" / f"{DESIGN}.sdc"
CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
FLOW_THREADS = 2


class FlowError(Exception):
    pass


# report readers

def worst_slacks(text):
    inside = re.search(r"^timing section begins$(.*?)^timing section ends$", text, re.S | re.M)
    if inside is None:
        raise FlowError("no timing section in the corner's log")
    slacks = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", inside.group(1), re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {check} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {check} slack reads {found[0]!r}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst {check} slack reads {found[0]!r}: no constrained path")
        slacks[check] = value
    return slacks["max"], slacks["min"]


def derate_pct(sdc_text):
    factors = {"early": [], "late": []}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        kinds = {"-cell_delay", "-net_delay", "-cell_check"} & set(options)
        if kinds - {"-cell_delay", "-net_delay"} or {"-clock", "-data", "-rise", "-fall"} & set(options):
            continue
        for side in factors:
            if f"-{side}" in options:
                factors[side].append((kinds or {"-cell_delay", "-net_delay"}, float(values[0])))
    percents = []
    for side, entries in factors.items():
        for kind in ("-cell_delay", "-net_delay"):
            covering = [value for kinds, value in entries if kind in kinds]
            if not covering:
                raise FlowError(f"no {side} derate on {kind[1:]}s in the applied constraints")
            percents.append(round(abs(covering[-1] - 1) * 100, 6))
    return min(percents)


def route_violations(log_text):
    if not re.search(r"DRT-0198\]\s+Complete detail routing", log_text):
        raise FlowError("the detailed router's log does not reach the end of routing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    return int(counts[-1])


def antenna_violations(log_text):
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations\.", log_text)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise FlowError("no antenna check summary in the router's log")
    return int(nets[-1])


def corner_figures(timed, expected):
    figures = []
    if len(timed) == expected:
        figures.append(f"setup_slack_ns = {min(setup for _, setup, _, _ in timed):.4f}")
        figures.append(f"hold_slack_ns = {min(hold for _, _, hold, _ in timed):.4f}")
    if timed:
        figures.append(f"derate_pct = {min(derate for *_, derate in timed):.2f}")
    figures.append(f"timed_corners = {len(timed)}")
    return figures


# flow

def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"AMMOLITE_ROOT={ROOT}", f"NUM_CORES={FLOW_THREADS}"]
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit {done.returncode}, see {work / 'make.log'}")


def time_corner(work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    folder = work / "timing" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    liberty = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    for needed in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIBERTY=str(liberty),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"), FLOW_OUT=str(folder))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                           str(ROOT / "flow" / "time_corner.tcl")],
                          env=environment, capture_output=True, text=True)
    (folder / "openroad.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit {done.returncode}")
    setup, hold = worst_slacks(done.stdout)
    derate = derate_pct((folder / "applied.sdc").read_text())
    return setup, hold, derate


def summary(work):
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json"
    values = json.loads(metrics.read_text())
    count = "finish__design__instance__count__"
    return (f"{values[count + 'stdcell']} standard cells ({values[count + 'class:sequential_cell']} flip-flops, "
            f"{values[count + 'class:tap_cell']} taps), {values['finish__design__instance__area__stdcell']:.0f} um2 "
            f"of cells in a core of {values['finish__design__core__area']:.0f} um2")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    failures = []
    figures = []
    lines = []

    try:
        run_flow(work)
    except FlowError as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        return 1

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # per-corner timing
    timed = []
    for corner in CORNERS:
        try:
            setup, hold, derate = time_corner(work, corner)
        except (FlowError, OSError) as problem:
            failures.append(f"{corner}: {problem}")
            continue
        timed.append((corner, setup, hold, derate))
        lines.append(f"# {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, derate {derate:.1f} %")
    figures += corner_figures(timed, len(CORNERS))

    # routed layout
    # The antenna check writes an empty report file when it passes, so its count is read from the router's log.
    for name, read, report in (("route_violations", route_violations, reports / "5_route_drc.rpt"),
                               ("antenna_violations", antenna_violations, reports / "drt_antennas.log")):
        try:
            if not report.is_file():
                raise FlowError(f"the flow wrote no {report.name}")
            figures.append(f"{name} = {read((logs / '5_2_route.log').read_text())}")
        except (FlowError, OSError) as problem:
            failures.append(f"{name}: {problem}")

    try:
        lines.append(f"# {summary(work)}")
    except (OSError, KeyError, ValueError) as problem:
        failures.append(f"summary: {problem}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"# cpu {used.ru_utime + used.ru_stime:.0f} s in the flow and the timing sessions")
    print("\n".join(lines + figures))
    for failure in failures:
        print(f"flow bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
