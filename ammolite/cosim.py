"""The control logic's RTL run under cocotb against the edge-by-edge model, one scenario at a time."""

import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "logic_bench_top"

WINDOW = 512 / 100e6

# register addresses and fields
CTRL, BAND, SEARCH_LO, SEARCH_HI, MON_LO, MON_HI, STATUS, COUNT = range(8)
START, NSEL, AUTO_RECAL, MANUAL_BAND = 1, 2, 4, 8

# sequencer states
PRESET, SEARCH, ACQUIRE, INJECT, LOCKED, ALARM, FAIL = range(7)
STATES = ("preset", "search", "acquire", "inject", "locked", "alarm", "fail")


# register writes after reset, and the scenario lengths
SETUP = 200e-9
LOCK_LIMIT = 400e-6
HOLD = 11e-6


class CosimError(RuntimeError):
    pass


# scenarios

def start_writes(nsel=1, code=None, control=0):
    """Register writes that restart the sequence at N (nsel 1: N = 10), from a band code if given."""
    actions = []
    if code is not None:
        actions.append(dict(at=SETUP, write=[BAND, code]))
    actions.append(dict(at=SETUP + 40e-9, write=[CTRL, (NSEL if nsel else 0) | START | control]))
    return actions


def lock_scenario(nsel=1, code=None, control=0, after=(), hold=HOLD, duration=LOCK_LIMIT + 50e-6, stop="locked"):
    """Lock from reset; the run ends hold after the first lock (stop "locked#2": after the second)."""
    return dict(duration=duration, actions=start_writes(nsel, code, control) + list(after), stop_after={stop: hold})


def forced_scenario(frequency, nsel=1, delay=10e-6, hold=40e-6):
    """Lock, then force the ring to frequency with the loop open, delay after lock; marked as the fault."""
    return lock_scenario(nsel, after=[dict(after="locked", delay=delay, forced_frequency=frequency, mark="fault")],
                         hold=hold)


def locked_scenario(length, nsel=1):
    """Lock, then stay locked for length."""
    return lock_scenario(nsel, hold=length, duration=LOCK_LIMIT + length + 50e-6)


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise CosimError(f"no RTL in {RTL}")
    return found + [BENCH / f"{TOP}.sv"]


def build(folder):
    """Compile the RTL and its bench top for Icarus into folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CosimError("Icarus (iverilog, vvp) is not on the PATH")
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, timescale=("1ns", "1ps"),
                     build_args=["-g2012"], log_file=folder / "build.log", always=True)
    except (Exception, SystemExit) as error:
        raise CosimError(f"Icarus build failed ({error!r}); see {folder / 'build.log'}") from None
    return runner


_built = {}


def prepare(base):
    """Compile the RTL for runs under base once, before processes that run scenarios fork."""
    base = Path(base).resolve()
    if base not in _built:
        _built[base] = build(base / "build")


def run(name, parameters, options=None, base=None):
    """Run one scenario in a fresh folder under base (default $SIGNOFF_DIR/cosim); return its analysed results.

    parameters is an ammolite.model.Parameters. options is a scenario such as lock_scenario() returns: duration (s),
    actions, stop_after, and optionally reference_at_start, release (s) and seed. The result holds lock_time (s
    from reset release, None without lock), end_codes, alarms, alarm_windows (from the fault mark), the final
    state and pins, ref_lost_windows (from the stop mark) and the whole record.
    """
    options = dict(options or {})
    if "duration" not in options:
        raise CosimError(f"scenario {name} has no duration")
    if base is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise CosimError("SIGNOFF_DIR is not set and no folder was given")
        base = Path(os.environ["SIGNOFF_DIR"]) / "cosim"
    prepare(base)
    base = Path(base).resolve()
    runner = _built[base]

    folder = base / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    description = dict(options, name=name, parameters=parameters.to_dict())
    (folder / "scenario.json").write_text(json.dumps(description, indent=1))
    results = folder / "results.json"

    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module="scenario", hdl_toplevel=TOP, test_dir=folder, build_dir=base / "build",
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                    extra_env={"AMMOLITE_SCENARIO": str(folder / "scenario.json"), "AMMOLITE_RESULTS": str(results)})
    except (Exception, SystemExit) as error:
        # the runner exits instead of raising when it runs under pytest
        raise CosimError(f"scenario {name}: the simulation failed ({error!r}); see {folder / 'sim.log'}") from None
    from cocotb_tools.check_results import get_results
    try:
        tests, failed = get_results(folder / "results.xml")
    except RuntimeError as error:
        raise CosimError(f"scenario {name}: {error}") from error
    if tests != 1 or failed or not results.exists():
        raise CosimError(f"scenario {name}: the cocotb test did not finish; see {folder / 'sim.log'}")
    record = json.loads(results.read_text())
    return analyse(record)


# analysis of a run's record

def changes(record, name):
    """(time, level) of every recorded change of one signal, in order."""
    found = [(time, value) for time, signal, value in record["events"] if signal == name]
    if not found:
        raise CosimError(f"the record holds no value of {name}")
    return found


def level_at(record, name, time):
    level = None
    for when, value in changes(record, name):
        if when > time:
            break
        level = value
    return level


def rises(record, name, after=0.0):
    found = []
    previous = None
    for time, value in changes(record, name):
        if value and previous == 0 and time >= after:
            found.append(time)
        previous = value
    return found


def falls(record, name, after=0.0):
    found = []
    previous = None
    for time, value in changes(record, name):
        if not value and previous == 1 and time >= after:
            found.append(time)
        previous = value
    return found


def entries(record, state, after=0.0):
    """Times at which the sequencer entered a state."""
    return [time for time, value in changes(record, "state") if value == state and time >= after]


def search_end_codes(record):
    """Band code held when the sequencer left the search for acquisition, for each search."""
    codes = []
    previous = None
    for time, value in changes(record, "state"):
        if value == ACQUIRE and previous == SEARCH:
            codes.append(level_at(record, "band", time + 20e-9))
        previous = value
    return codes


def mark(record, label):
    found = [time for time, name in record["marks"] if name == label]
    if len(found) != 1:
        raise CosimError(f"the record holds {len(found)} marks {label!r}, expected one")
    return found[0]


def windows_to(record, name, start):
    """Windows from start to the first rise of a signal after it, None if it never rose."""
    found = rises(record, name, after=start)
    return (found[0] - start) / WINDOW if found else None


def analyse(record):
    for key in ("events", "windows", "inj_en_changes", "marks", "end", "final"):
        if key not in record:
            raise CosimError(f"the record has no {key}")
    release = mark(record, "release")
    locks = rises(record, "locked")
    final = record["final"]
    faults = [time for time, name in record["marks"] if name == "fault"]
    stops = [time for time, name in record["marks"] if name == "stop"]
    return dict(
        record=record,
        release=release,
        lock_time=locks[0] - release if locks else None,
        locks=locks,
        end_codes=search_end_codes(record),
        final_state=STATES[final["state"]],
        locked=bool(final["locked"]),
        fail=bool(final["fail"]),
        alarm=bool(final["alarm"]),
        ref_lost=bool(final["ref_lost"]),
        alarms=len(rises(record, "alarm")),
        alarm_windows=windows_to(record, "alarm", faults[0]) if len(faults) == 1 else None,
        ref_lost_windows=windows_to(record, "ref_lost", stops[0]) if len(stops) == 1 else None,
        fails=len(rises(record, "fail")),
        end=record["end"],
    )
