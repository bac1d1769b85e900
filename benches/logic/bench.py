#!/usr/bin/env python3
import multiprocessing
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ammolite import cosim
from ammolite.cosim import (ACQUIRE, AUTO_RECAL, BAND, CTRL, HOLD, LOCK_LIMIT, MANUAL_BAND, MON_HI, MON_LO, NSEL,
                            PRESET, SEARCH, SEARCH_HI, SEARCH_LO, SETUP, WINDOW, CosimError, forced_scenario,
                            lock_scenario, locked_scenario, start_writes)
from ammolite.model import BANDS, TUNING_VCTRL, ModelError, Tuning, inverse_capacitance_table

ACQUIRE_TIME = 20e-6
PRESET_WAIT = 120e-6
# lock is declared about 0.1 us after a window ends, so this stops the reference just after a window starts
AFTER_BOUNDARY = 4 * WINDOW - 0.1e-6

# ring span of the synthetic band tables, fastest over slowest band
SPAN = 2.6

# release times of the count-phase sweep, together longer than a pre_clk period
PHASE_STEP = 7e-9
PHASES = 8

# 16 N lies this share of a band step from the nearer of two bands that both read inside the window
BETWEEN_SHARE = 0.3

# co-simulations at once, each one Icarus process; the runs share nothing but the compiled RTL
WORKERS = 4


class Case:
    def __init__(self, name, scenario, check, parameters=None, phases=1, loses_reference=False):
        self.name = name
        self.check = check
        self.parameters = parameters
        self.loses_reference = loses_reference
        self.runs = [(name, scenario)] if phases == 1 else \
            [(f"{name}_phase{index}", shifted(scenario, index * PHASE_STEP)) for index in range(phases)]


def shifted(scenario, delay):
    """The scenario with reset release and every timed action later by delay, which moves the count phase."""
    actions = [dict(action, at=action["at"] + delay) if "at" in action else action for action in scenario["actions"]]
    return dict(scenario, actions=actions, release=scenario.get("release", 100e-9) + delay)


def target(nsel):
    return 160 if nsel else 128


def window_count(parameters, band):
    """Count of a whole window at the preset vctrl."""
    tuning = Tuning(parameters.tuning_vctrl, parameters.tuning_hz, parameters.vctrl_min, parameters.vctrl_max)
    return tuning.frequency(band, parameters.vpreset) * WINDOW / 32


def nearest_code(parameters, nsel):
    return min(range(BANDS), key=lambda code: abs(window_count(parameters, code) - target(nsel)))


def with_table(parameters, fastest, slowest=None, table=None):
    if table is None:
        table = inverse_capacitance_table(fastest, slowest or fastest / SPAN, vpreset=parameters.vpreset)
    return parameters.replace(tuning_vctrl=list(TUNING_VCTRL), tuning_hz=table)


def between_table(parameters, nsel, nearer, farther, share=BETWEEN_SHARE):
    """1/C table of the bench's span with 16 N counts share of the band step from code nearer toward code farther."""
    if abs(nearer - farther) != 1 or not 0 <= min(nearer, farther) < max(nearer, farther) < BANDS:
        raise ValueError(f"codes {nearer} and {farther} are not adjacent bands")
    if not 0 < share < 0.5:
        raise ValueError(f"share {share} does not leave code {nearer} the nearer")
    relative = [1 / (1 + (SPAN - 1) * code / (BANDS - 1)) for code in (nearer, farther)]
    frequency = target(nsel) * 32 / WINDOW
    fastest = frequency * (relative[0] / relative[1]) ** share / relative[0]
    return with_table(parameters, fastest)


def gap_table(parameters):
    """Codes 0 to 31 from 1.7 to 1.3 GHz, 32 to 63 from 0.75 to 0.5 GHz: no band reaches 1.0 GHz."""
    fast_step = (1 / 1.3e9 - 1 / 1.7e9) / 31
    slow_step = (1 / 0.5e9 - 1 / 0.75e9) / 31
    fast = inverse_capacitance_table(1.7e9, 1 / (1 / 1.7e9 + 63 * fast_step), vpreset=parameters.vpreset)
    slow = inverse_capacitance_table(1 / (1 / 0.75e9 - 32 * slow_step), 0.5e9, vpreset=parameters.vpreset)
    return fast[:32] + slow[32:]


# scenarios

def reference_loss(nsel, delay, length=30e-6):
    """The reference stops delay after lock and returns length later, both between reference edges."""
    return dict(duration=LOCK_LIMIT + 200e-6, actions=start_writes(nsel) + [
        dict(after="locked", delay=delay + 2.5e-9, reference_on=False, mark="stop"),
        dict(after="locked", delay=delay + length + 2.5e-9, reference_on=True, mark="restart")],
        stop_after={"locked#2": HOLD})


def fail_run(nsel=1, code=None, writes=(), duration=LOCK_LIMIT):
    actions = start_writes(nsel, code) + [dict(at=SETUP + 80e-9 + 40e-9 * index, write=list(write))
                                   for index, write in enumerate(writes)]
    return dict(duration=duration, actions=actions, stop_after={"fail": 1e-6})


# checks: each returns the list of what failed

class Checks:
    def __init__(self, result):
        self.result = result
        self.record = result["record"]
        self.failed = []

    def expect(self, condition, text):
        if not condition:
            self.failed.append(text)
        return condition

    def locks(self, limit=LOCK_LIMIT):
        lock = self.result["lock_time"]
        if self.expect(lock is not None, "never locked"):
            self.expect(lock <= limit, f"locked {lock * 1e6:.1f} us after reset, limit {limit * 1e6:.0f} us")
        self.expect(self.result["fails"] == 0, "fail raised")
        self.expect(self.result["alarms"] == 0, "alarm raised")

    def fails(self):
        self.expect(self.result["fail"], "no fail status at the end")
        self.expect(self.result["final_state"] == "fail", f"ended in state {self.result['final_state']}")
        self.expect(not self.result["locks"], "locked")

    def ends_on(self, code):
        codes = self.result["end_codes"]
        self.expect(codes[:1] == [code], f"search ended on {codes[:1]}, expected code {code}")

    def never_closed(self):
        self.expect(not cosim.rises(self.record, "ftl_en"), "loop closed")
        self.expect(not cosim.rises(self.record, "inj_en"), "injection enabled")

    def lock_windows_within(self, low, high):
        counts = [count for when, count, missing, state, _ in self.record["windows"] if state == cosim.LOCKED]
        self.expect(counts and all(low <= count <= high for count in counts),
                    f"locked window counts {sorted(set(counts))} outside {low} to {high}")


def end_code_case(result, nsel, code):
    checks = Checks(result)
    checks.locks()
    checks.lock_windows_within(target(nsel) - 2, target(nsel) + 2)
    return checks.failed


def search_case(result, code):
    checks = Checks(result)
    checks.ends_on(code)
    checks.locks()
    return checks.failed


def phase_sweep(results, code, passing):
    """Every count phase ends on code and locks, and one of them steps back through the passing code."""
    failed = []
    for index, result in enumerate(results):
        failed += [f"phase {index}: {text}" for text in search_case(result, code)]
    visited = [{band for _, _, _, state, band in result["record"]["windows"] if state == SEARCH} for result in results]
    if not any(passing in bands for bands in visited):
        failed.append(f"no count phase reached code {passing}, so no coarse step crossed the window")
    return failed


def first_inside(result, low, high):
    """Band of the first search window whose count lies within low to high, None if there was none."""
    for _, count, missing, state, band in result["record"]["windows"]:
        if state == SEARCH and not missing and low <= count <= high:
            return band
    return None


def nearer_sweep(results, nsel, nearer, farther):
    """Every count phase ends on the nearer code and locks, and in one of them the short windows reach the farther
    code first, so that only the long counts can pick the nearer."""
    failed = []
    for index, result in enumerate(results):
        failed += [f"phase {index}: {text}" for text in search_case(result, nearer)]
    firsts = [first_inside(result, target(nsel) - 2, target(nsel) + 2) for result in results]
    if farther not in firsts:
        failed.append(f"no count phase read code {farther} inside the window first (first codes {firsts})")
    return failed


def must_fail(result):
    checks = Checks(result)
    checks.fails()
    checks.never_closed()
    return checks.failed


def fail_at_end_code(result, code):
    checks = Checks(result)
    checks.fails()
    checks.never_closed()
    band = result["record"]["final"]["band"]
    checks.expect(band == code, f"failed on code {band}, expected end code {code}")
    return checks.failed


def gap_case(result):
    checks = Checks(result)
    checks.expect(result["fail"] and result["final_state"] == "fail", "no fail status at the end")
    checks.expect(not result["locks"], "locked")
    return checks.failed


def reference_loss_case(result, nsel):
    checks = Checks(result)
    record = result["record"]
    stop = cosim.mark(record, "stop")
    restart = cosim.mark(record, "restart")
    lost = cosim.rises(record, "ref_lost", after=stop)
    unlocked = cosim.falls(record, "locked", after=stop)
    if checks.expect(lost, "ref_lost never rose"):
        checks.expect(lost[0] - stop <= 2 * WINDOW, f"ref_lost rose {(lost[0] - stop) / WINDOW:.2f} windows after the stop")
        for name, level in (("inj_en", 0), ("ftl_en", 0), ("preset", 1), ("locked", 0)):
            checks.expect(cosim.level_at(record, name, lost[0] + 1e-9) == level, f"{name} not {level} under ref_lost")
    if checks.expect(unlocked, "locked never fell"):
        checks.expect(unlocked[0] - stop <= 2 * WINDOW, f"locked fell {(unlocked[0] - stop) / WINDOW:.2f} windows after the stop")
    checks.expect(all(value == nsel for when, value in cosim.changes(record, "nsel") if when > SETUP + 100e-9),
                  "N changed")
    checks.expect(cosim.falls(record, "ref_lost", after=restart), "ref_lost never cleared")
    relocks = [when for when in result["locks"] if when > restart]
    if checks.expect(relocks, "never relocked"):
        injections = cosim.rises(record, "inj_en", after=restart)
        closes = cosim.rises(record, "ftl_en", after=restart)
        if checks.expect(injections and closes, "loop or injection never enabled again"):
            checks.expect(injections[0] - closes[0] >= ACQUIRE_TIME - 0.1e-6,
                          f"injection {(injections[0] - closes[0]) * 1e6:.1f} us after the loop closed")
            during = cosim.rises(record, "inj_en", after=stop)
            checks.expect(during[0] >= closes[0], "injection enabled before the loop closed again")
    checks.lock_windows_within(target(nsel) - 2, target(nsel) + 2)
    checks.expect(result["fails"] == 0 and result["alarms"] == 0, "fail or alarm raised")
    return checks.failed


def late_reference_case(result):
    checks = Checks(result)
    record = result["record"]
    start = cosim.mark(record, "reference")
    checks.expect(cosim.level_at(record, "ref_lost", start) == 1, "ref_lost not raised without the reference")
    locks = [when for when in result["locks"] if when > start]
    if checks.expect(locks, "never locked after the reference started"):
        checks.expect(locks[0] - start <= LOCK_LIMIT, f"locked {(locks[0] - start) * 1e6:.1f} us after the reference started")
    return checks.failed


def stopped_prescaler_case(result):
    checks = Checks(result)
    record = result["record"]
    fault = cosim.mark(record, "fault")
    windows = cosim.windows_to(record, "alarm", fault)
    if checks.expect(windows is not None, "no alarm"):
        checks.expect(windows <= 3, f"alarm {windows:.2f} windows after the fault")
    checks.expect(cosim.falls(record, "locked", after=fault), "locked never fell")
    return checks.failed


def dead_prescaler_case(result):
    checks = Checks(result)
    record = result["record"]
    checks.fails()
    fails = cosim.rises(record, "fail")
    if fails:
        checks.expect(cosim.level_at(record, "state", fails[0] - 1e-9) == SEARCH, "fail raised outside the search")
    return checks.failed


def divider_reset_case(result):
    checks = Checks(result)
    record = result["record"]
    searches = cosim.entries(record, SEARCH)
    ends = cosim.entries(record, ACQUIRE)
    if checks.expect(searches and ends, "no whole search"):
        releases = [when for when in cosim.falls(record, "div_rst") if searches[0] <= when < ends[0]]
        checks.expect(not releases, "divider released during the search")
        counts = [count for when, count, missing, state, _ in record["windows"]
                  if searches[0] < when < ends[0] and not missing]
        checks.expect(len(counts) >= 3 and all(count > 0 for count in counts),
                      f"search counted {counts}")
    checks.locks()
    return checks.failed


def new_n_case(result):
    checks = Checks(result)
    record = result["record"]
    write = cosim.mark(record, "write")
    checks.expect(cosim.falls(record, "locked", after=write), "locked never fell after the write")
    checks.expect(cosim.level_at(record, "nsel", write + 100e-9) == 0, "nsel not 0 after the write")
    checks.expect([when for when in result["locks"] if when > write], "never relocked")
    counts = [count for when, count, missing, state, _ in record["windows"] if state == cosim.LOCKED and when > write]
    checks.expect(counts and all(126 <= count <= 130 for count in counts), f"counts after relock {counts}")
    checks.expect(result["alarms"] == 0 and result["fails"] == 0, "fail or alarm raised")
    return checks.failed


def monitor_case(result):
    checks = Checks(result)
    record = result["record"]
    fault = cosim.mark(record, "fault")
    checks.expect(not cosim.rises(record, "alarm") or cosim.rises(record, "alarm")[0] > fault, "alarm before the fault")
    windows = cosim.windows_to(record, "alarm", fault)
    if checks.expect(windows is not None, "no alarm"):
        checks.expect(windows <= 3, f"alarm {windows:.2f} windows after the fault")
    return checks.failed


def quiet_case(result, length):
    checks = Checks(result)
    record = result["record"]
    locks = result["locks"]
    if checks.expect(locks, "never locked"):
        checks.expect(result["end"] - locks[0] >= length - 1e-6, f"ran {(result['end'] - locks[0]) * 1e6:.0f} us locked")
    checks.expect(result["alarms"] == 0, f"{result['alarms']} alarms")
    checks.expect(result["locked"] and len(locks) == 1, "lock lost")
    checks.lock_windows_within(158, 162)
    return checks.failed


def auto_recal_case(result):
    checks = Checks(result)
    record = result["record"]
    fault = cosim.mark(record, "fault")
    alarms = cosim.rises(record, "alarm", after=fault)
    if checks.expect(alarms, "no alarm"):
        checks.expect(cosim.entries(record, PRESET, after=alarms[0]), "no restart after the alarm")
        relocks = [when for when in result["locks"] if when > alarms[0]]
        if checks.expect(relocks, "never relocked"):
            checks.expect(cosim.level_at(record, "alarm", relocks[0] + 1e-9) == 0, "alarm kept after relock")
    return checks.failed


def manual_case(result, code):
    checks = Checks(result)
    record = result["record"]
    checks.expect(not cosim.entries(record, SEARCH, after=SETUP), "searched in manual mode")
    checks.expect(cosim.level_at(record, "band", result["end"]) == code, f"band left code {code}")
    checks.locks()
    return checks.failed


def register_case(result, expected):
    checks = Checks(result)
    reads = result["record"]["reads"]
    checks.expect(len(reads) == len(expected), f"{len(reads)} reads of {len(expected)}")
    for (when, address, value), (label, wanted) in zip(reads, expected):
        checks.expect(value == wanted, f"{label} read {value:#06x}, expected {wanted:#06x}")
    return checks.failed


def register_scenario():
    reads = [(address, 1e-6 + 20e-9 * address) for address in range(8)]
    expected = [("CTRL", 0x0002), ("BAND", 32), ("SEARCH_LO", 158), ("SEARCH_HI", 162), ("MON_LO", 158),
                ("MON_HI", 162), ("STATUS", 0), ("COUNT", 0)]
    actions = [dict(at=at, read=address) for address, at in reads]
    actions += [dict(at=2e-6, write=[CTRL, 0]), dict(at=2.04e-6, write=[MON_HI, 131]),
                dict(at=2.08e-6, write=[BAND, 5])]
    later = [CTRL, BAND, SEARCH_LO, SEARCH_HI, MON_LO, MON_HI]
    actions += [dict(at=2.2e-6 + 20e-9 * index, read=address) for index, address in enumerate(later)]
    expected += [("CTRL after N = 8", 0x0000), ("BAND after a write in search mode", 32),
                 ("SEARCH_LO at N = 8", 126), ("SEARCH_HI at N = 8", 130), ("MON_LO at N = 8", 126),
                 ("MON_HI written", 131)]
    return dict(duration=3e-6, actions=actions), expected


def inj_en_phase(results):
    """Every inj_en change of every run lies in the low half of clk_ref, apart from a ref_lost clear."""
    checks = Checks(dict(record=None))
    changes = 0
    rises = 0
    for name, result in results.items():
        record = result["record"]
        cleared = set(round(when * 1e12) for when in cosim.rises(record, "ref_lost"))
        for when, clock in record["inj_en_changes"]:
            changes += 1
            phase = round(when * 1e12) % 10_000
            rises += cosim.level_at(record, "inj_en", when) == 1
            if round(when * 1e12) in cleared:
                checks.expect(clock == 0, f"{name}: inj_en cleared by ref_lost with clk_ref high")
                continue
            checks.expect(clock == 0 and 5_000 <= phase < 10_000,
                          f"{name}: inj_en changed at {when * 1e9:.3f} ns with clk_ref {clock}")
    checks.expect(rises > 0 and changes > rises, f"only {changes} inj_en changes, {rises} rises, were seen")
    return checks.failed


def cases(parameters):
    fast = with_table(parameters, 1.16e9)
    early = with_table(parameters, 1.056e9)
    late = with_table(parameters, 1.044e9)
    slow = with_table(parameters, 0.9e9)
    too_fast = with_table(parameters, 2.4e9, 1.3e9)
    gap = with_table(parameters, None, table=gap_table(parameters))
    # the pairs of bands around 16 N whose farther code each search reaches first
    between = [(1, 0, 29, 28), (1, 63, 30, 31), (0, 0, 28, 27), (0, 63, 27, 28)]
    manual_code = nearest_code(parameters, 1)
    registers, expected = register_scenario()

    return [
        Case("end_code_n10_from_0", lock_scenario(1, 0), lambda r: end_code_case(r, 1, 0)),
        Case("end_code_n10_from_63", lock_scenario(1, 63), lambda r: end_code_case(r, 1, 63)),
        Case("end_code_n8_from_0", lock_scenario(0, 0), lambda r: end_code_case(r, 0, 0)),
        Case("end_code_n8_from_63", lock_scenario(0, 63), lambda r: end_code_case(r, 0, 63)),
        Case("table_1g16_from_0", lock_scenario(1, 0, hold=0), lambda r: phase_sweep(r, 6, 8), fast, phases=PHASES),
        Case("table_1g056_from_0", lock_scenario(1, 0), lambda r: search_case(r, nearest_code(early, 1)), early),
        Case("table_1g044_from_32", lock_scenario(1, 32), lambda r: search_case(r, nearest_code(late, 1)), late),
    ] + [
        Case(f"nearer_n{10 if nsel else 8}_from_{code}", lock_scenario(nsel, code, hold=0),
             lambda r, nsel=nsel, nearer=nearer, farther=farther: nearer_sweep(r, nsel, nearer, farther),
             between_table(parameters, nsel, nearer, farther), phases=PHASES)
        for nsel, code, nearer, farther in between
    ] + [
        Case("no_band_too_slow_from_63", fail_run(1, 63), lambda r: fail_at_end_code(r, 0), slow),
        Case("no_band_too_fast_from_0", fail_run(1, 0), lambda r: fail_at_end_code(r, 63), too_fast),
        Case("no_band_gap", fail_run(1, 32, duration=LOCK_LIMIT + 100e-6), gap_case, gap),
        Case("mon_lo_above_mon_hi", fail_run(1, writes=[(MON_LO, 170)]), must_fail),
        Case("search_window_above_16n", fail_run(1, writes=[(SEARCH_LO, 161), (SEARCH_HI, 170)]), must_fail),
        Case("n8_with_n10_thresholds", fail_run(0, writes=[(SEARCH_LO, 158), (SEARCH_HI, 162)]), must_fail),
        Case("reference_loss_n8", reference_loss(0, 20e-6), lambda r: reference_loss_case(r, 0),
             loses_reference=True),
        Case("reference_loss_after_boundary", reference_loss(1, AFTER_BOUNDARY),
             lambda r: reference_loss_case(r, 1), loses_reference=True),
        Case("reference_late_50us", dict(duration=LOCK_LIMIT + 100e-6, reference_at_start=False, actions=[
            dict(at=50e-6 + 2.5e-9, reference_on=True, mark="reference")], stop_after={"locked": HOLD}),
            late_reference_case, loses_reference=True),
        Case("prescaler_stopped_after_lock", lock_scenario(1, after=[
            dict(after="locked", delay=20e-6, prescaler_stopped=True, mark="fault")], hold=60e-6),
            stopped_prescaler_case),
        Case("prescaler_never_started", dict(duration=LOCK_LIMIT, actions=[
            dict(at=0.0, prescaler_stopped=True)], stop_after={"fail": 1e-6}), dead_prescaler_case),
        Case("divider_reset_in_search", lock_scenario(1, 63), divider_reset_case),
        Case("n_written_after_lock", lock_scenario(1, after=[
            dict(after="locked", delay=10e-6, write=[CTRL, 0], mark="write")], duration=2 * LOCK_LIMIT,
            stop="locked#2"), new_n_case),
        Case("monitor_plus_3pct", forced_scenario(1.03e9), monitor_case),
        Case("monitor_minus_3pct", forced_scenario(0.97e9), monitor_case),
        Case("locked_1ms_no_alarm", locked_scenario(1e-3), lambda r: quiet_case(r, 1e-3)),
        Case("auto_recal_after_alarm", lock_scenario(1, control=AUTO_RECAL, after=[
            dict(after="locked", delay=10e-6, forced_frequency=1.03e9, mark="fault"),
            dict(after="locked", delay=30e-6, forced_frequency=None, mark="cleared")], duration=2 * LOCK_LIMIT,
            stop="locked#2"), auto_recal_case),
        Case("manual_band", dict(duration=LOCK_LIMIT, actions=[
            dict(at=SETUP, write=[CTRL, NSEL | MANUAL_BAND]), dict(at=SETUP + 40e-9, write=[BAND, manual_code])],
            stop_after={"locked": HOLD}), lambda r: manual_case(r, manual_code)),
        Case("registers", registers, lambda r: register_case(r, expected)),
    ]


NO_BAND = ("no_band_too_slow_from_63", "no_band_too_fast_from_0", "no_band_gap")
END_CODES = ("end_code_n10_from_0", "end_code_n10_from_63")


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        from ammolite import fits
        parameters = fits.fit()
    except Exception as error:
        print(f"logic bench: the model fit failed: {error}", file=sys.stderr)
        return 1
    fitted = time.process_time() + cpu_children()
    print(f"# model fitted at {parameters.corner} in {fitted - started:.0f} s of CPU")
    from ammolite import memo
    if memo.remembered:
        print(f"# fit decks read back from another bench's run of them: {len(memo.remembered)}, "
              + ", ".join(memo.remembered))
    settle = parameters.sources.get("preset_settle_s") if isinstance(parameters.sources, dict) else None
    if settle is not None:
        print(f"# vctrl preset settles in {settle * 1e6:.1f} us (fit), the sequencer waits {PRESET_WAIT * 1e6:.0f} us")

    failures = 0
    crashed = 0
    results = {}
    every = cases(parameters)
    outcomes = simulate_all(every, parameters, folder / "cosim")
    for case in every:
        spent = 0.0
        try:
            runs = []
            for name, _ in case.runs:
                result, error, seconds = outcomes[name]
                spent += seconds
                if error is not None:
                    raise CosimError(error)
                results[name] = result
                runs.append(result)
        except CosimError as error:
            failed = [f"could not run: {error}"]
            crashed += 1
        else:
            # a record that lacks what a check needs, such as a fault never applied because lock never came, fails it
            try:
                failed = case.check(runs[0] if len(runs) == 1 else runs)
            except CosimError as error:
                failed = [f"could not check: {error}"]
            if not case.loses_reference:
                failed += [f"ref_lost rose at {when * 1e6:.2f} us" for result in runs
                           for when in cosim.rises(result["record"], "ref_lost")]
        failures += len(failed)
        print(f"# case {case.name}: {'passed' if not failed else 'FAILED: ' + '; '.join(failed)}"
              f"{summary([results[name] for name, _ in case.runs if name in results])} ({spent:.0f} s CPU)")
        if len(case.runs) > 1:
            for name, _ in case.runs:
                if name in results:
                    counts = [count for _, count, _, state, _ in results[name]["record"]["windows"] if state == SEARCH]
                    print(f"#   {name}: search counts {' '.join(map(str, counts))}")

    failed = inj_en_phase(results)
    failures += len(failed)
    print(f"# case inj_en_in_low_half: {'passed' if not failed else 'FAILED: ' + '; '.join(failed)}")

    print(f"failures = {failures}")
    locked = [name for name in END_CODES if name in results and results[name]["lock_time"] is not None]
    ended = [name for name in NO_BAND if name in results and results[name]["final_state"] == "fail"]
    print(f"end_codes_locked = {len(locked)}")
    print(f"no_band_failures = {len(ended)}")
    print(f"# {time.process_time() + cpu_children() - started:.0f} s of CPU in all")
    return 1 if crashed else 0


_JOBS = []


def simulate_one(index):
    """One run of _JOBS in a worker; returns its result or its error, and its CPU seconds."""
    name, parameters, scenario, base = _JOBS[index]
    begun = time.process_time() + cpu_children()
    try:
        result, error = cosim.run(name, parameters, scenario, base=base), None
    except (CosimError, ModelError) as failure:
        result, error = None, str(failure)
    return result, error, time.process_time() + cpu_children() - begun


def simulate_all(every, parameters, base):
    """Every run of every case, WORKERS at once, the longest scenarios first; returns them by run name.

    The RTL is compiled once before the workers fork, and the jobs reach them through the fork rather than
    being pickled."""
    cosim.prepare(base)
    _JOBS[:] = [(name, case.parameters or parameters, scenario, base) for case in every for name, scenario in case.runs]
    order = sorted(range(len(_JOBS)), key=lambda index: -_JOBS[index][2]["duration"])
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {index: pool.submit(simulate_one, index) for index in order}
        return {_JOBS[index][0]: futures[index].result() for index in range(len(_JOBS))}


def summary(runs):
    codes = [result["end_codes"] for result in runs if result["end_codes"]]
    locks = [result["lock_time"] for result in runs if result["lock_time"] is not None]
    text = ""
    if codes:
        text += f", search ended on {codes[0] if len(codes) == 1 else sorted({code[0] for code in codes})}"
    if locks:
        text += f", lock {max(locks) * 1e6:.1f} us" + (" at worst" if len(locks) > 1 else "")
    for result in runs:
        if result["alarm_windows"] is not None:
            text += f", alarm {result['alarm_windows']:.2f} windows after the fault"
        if result["ref_lost_windows"] is not None:
            text += f", ref_lost {result['ref_lost_windows']:.2f} windows after the stop"
    return text


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
