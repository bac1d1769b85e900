import importlib.util
import shutil
from pathlib import Path

import pytest

from ammolite import cosim
from ammolite.cosim import ACQUIRE, INJECT, LOCKED, PRESET, SEARCH, WINDOW, CosimError
from ammolite.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "bench.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def record(events, windows=(), marks=(("release", 1e-7),), inj_en_changes=(), final=None):
    levels = {}
    for time, name, value in events:
        levels[name] = value
    return dict(events=[list(event) for event in events], windows=[list(window) for window in windows],
                inj_en_changes=[list(change) for change in inj_en_changes], marks=[[time, name] for name, time in marks],
                reads=[], edges=0, end=events[-1][0], final=final or levels)


def start(**levels):
    base = dict(state=PRESET, fail=0, locked=0, alarm=0, ref_lost=0, band=32, inj_en=0, ftl_en=0, preset=1, nsel=1,
                div_rst=1, pre_rst=1)
    base.update(levels)
    return [(1e-9, name, value) for name, value in base.items()]


def locked_run(alarm_at=None, fault_at=60e-6):
    events = start() + [(50e-6, "state", SEARCH), (55e-6, "band", 16), (56e-6, "state", ACQUIRE),
                        (56e-6, "ftl_en", 1), (76e-6, "state", INJECT), (76.005e-6, "inj_en", 1),
                        (86e-6, "state", LOCKED), (86e-6, "locked", 1)]
    if alarm_at is not None:
        events += [(alarm_at, "alarm", 1), (alarm_at, "locked", 0)]
    events.append((200e-6, "band", 16))
    events.sort(key=lambda event: event[0])
    return record(events, marks=(("release", 1e-7), ("fault", fault_at)))


# signal records

def test_rises_falls_and_levels():
    run = locked_run(alarm_at=70e-6)
    assert cosim.rises(run, "locked") == [86e-6]
    assert cosim.falls(run, "locked") == []
    assert cosim.level_at(run, "state", 60e-6) == ACQUIRE
    assert cosim.level_at(run, "state", 56e-6 - 1e-12) == SEARCH
    assert cosim.entries(run, INJECT) == [76e-6]


def test_initial_level_is_no_rise():
    run = record(start(preset=1) + [(5e-6, "preset", 0), (6e-6, "preset", 1)])
    assert cosim.rises(run, "preset") == [6e-6]
    assert cosim.falls(run, "preset") == [5e-6]


def test_end_code_is_the_band_when_the_search_ends():
    run = locked_run()
    assert cosim.search_end_codes(run) == [16]


def test_windows_to_alarm_counts_from_the_fault():
    run = locked_run(alarm_at=60e-6 + 2.5 * WINDOW)
    assert cosim.windows_to(run, "alarm", 60e-6) == pytest.approx(2.5)
    assert cosim.windows_to(locked_run(), "alarm", 60e-6) is None


def test_unknown_signal_and_missing_mark_fail():
    run = locked_run()
    with pytest.raises(CosimError):
        cosim.changes(run, "vctrl")
    with pytest.raises(CosimError):
        cosim.mark(run, "stop")


def test_record_without_a_part_fails():
    run = locked_run()
    del run["windows"]
    with pytest.raises(CosimError):
        cosim.analyse(run)


def test_analysis_reads_windows_from_the_fault_mark():
    result = cosim.analyse(locked_run(alarm_at=60e-6 + 2.5 * WINDOW))
    assert result["alarm_windows"] == pytest.approx(2.5)
    assert result["ref_lost_windows"] is None


def test_analysis_of_a_locked_run():
    result = cosim.analyse(locked_run())
    assert result["lock_time"] == pytest.approx(86e-6 - 1e-7)
    assert result["final_state"] == "locked" and result["alarms"] == 0


# the bench's checks on known records

def test_monitor_check_takes_three_windows_and_no_more():
    assert bench.monitor_case(cosim.analyse(locked_run(alarm_at=60e-6 + 2.9 * WINDOW))) == []
    assert bench.monitor_case(cosim.analyse(locked_run(alarm_at=60e-6 + 3.1 * WINDOW)))
    assert bench.monitor_case(cosim.analyse(locked_run()))


def test_monitor_check_refuses_an_alarm_before_the_fault():
    assert bench.monitor_case(cosim.analyse(locked_run(alarm_at=58e-6, fault_at=60e-6)))


def test_injection_change_on_the_falling_edge_passes():
    run = locked_run()
    run["inj_en_changes"] = [[76.005e-6, 0]]
    run["events"].append([90.005e-6, "inj_en", 0])
    run["inj_en_changes"].append([90.005e-6, 0])
    assert bench.inj_en_phase({"run": {"record": run}}) == []


def test_injection_change_inside_the_pulse_fails():
    run = locked_run()
    run["events"] = [event if event[1] != "inj_en" or event[0] < 1e-6 else [76.0003e-6, "inj_en", 1]
                     for event in run["events"]]
    run["events"].append([90.005e-6, "inj_en", 0])
    run["inj_en_changes"] = [[76.0003e-6, 1], [90.005e-6, 0]]
    assert bench.inj_en_phase({"run": {"record": run}})


def test_injection_check_needs_changes_to_judge():
    assert bench.inj_en_phase({"run": {"record": locked_run()}})


def test_search_case_wants_its_own_end_code():
    result = cosim.analyse(locked_run())
    assert bench.search_case(result, 16) == []
    assert bench.search_case(result, 15)


# synthetic band tables

def test_the_1g16_table_reads_the_review_counts():
    table = bench.with_table(Parameters.nominal(), 1.16e9)
    counts = [bench.window_count(table, code) for code in (0, 4, 6, 8)]
    assert counts == pytest.approx([185.6, 168.5, 161.0, 154.3], abs=0.2)
    assert bench.nearest_code(table, 1) == 6


def test_between_tables_put_both_codes_inside_the_window():
    nominal = Parameters.nominal()
    table = bench.between_table(nominal, 1, 29, 28)
    assert [bench.window_count(table, code) for code in (29, 28)] == pytest.approx([159.29, 161.66], abs=0.02)
    assert bench.nearest_code(table, 1) == 29
    slower = bench.between_table(nominal, 0, 27, 28)
    assert [bench.window_count(slower, code) for code in (27, 28)] == pytest.approx([128.58, 126.67], abs=0.02)
    assert bench.nearest_code(slower, 0) == 27


def test_between_table_refuses_codes_that_are_not_neighbours():
    with pytest.raises(ValueError):
        bench.between_table(Parameters.nominal(), 1, 29, 31)
    with pytest.raises(ValueError):
        bench.between_table(Parameters.nominal(), 1, 29, 28, share=0.6)


def search_run(counts, end):
    """A search whose windows read counts, each (count, band), and which ends on code end."""
    windows = [(60e-6 + index * WINDOW, count, 0, SEARCH, band) for index, (count, band) in enumerate(counts)]
    finished = 60e-6 + len(counts) * WINDOW
    events = start() + [(50e-6, "state", SEARCH), (finished, "band", end), (finished, "state", ACQUIRE),
                        (finished + 20e-6, "state", INJECT), (finished + 30e-6, "state", LOCKED),
                        (finished + 30e-6, "locked", 1)]
    events.sort(key=lambda event: event[0])
    return cosim.analyse(record(events, windows=windows))


def test_first_inside_is_the_first_code_read_inside():
    run = search_run([(175, 24), (163, 28), (161, 29), (159, 30)], 30)
    assert bench.first_inside(run, 158, 162) == 29
    assert bench.first_inside(run, 126, 130) is None


def test_nearer_sweep_passes_a_search_that_moves_to_the_nearer_code():
    moved = search_run([(175, 24), (162, 28), (162, 28), (159, 29)], 29)
    direct = search_run([(175, 24), (159, 29)], 29)
    assert bench.nearer_sweep([direct, moved], 1, 29, 28) == []
    assert bench.nearer_sweep([moved, direct], 1, 29, 28) == []


def test_nearer_sweep_fails_on_the_farther_code_or_an_untested_case():
    stayed = search_run([(175, 24), (162, 28), (162, 28)], 28)
    moved = search_run([(175, 24), (162, 28), (159, 29)], 29)
    direct = search_run([(175, 24), (159, 29)], 29)
    assert bench.nearer_sweep([moved, stayed], 1, 29, 28)
    assert bench.nearer_sweep([stayed, moved], 1, 29, 28)
    assert bench.nearer_sweep([direct, direct], 1, 29, 28)


def test_the_gap_table_leaves_no_band_near_the_target():
    table = bench.with_table(Parameters.nominal(), None, table=bench.gap_table(Parameters.nominal()))
    counts = [bench.window_count(table, code) for code in range(64)]
    assert min(counts[:32]) > 200 and max(counts[32:]) < 125


# runs of the RTL

def test_registers_read_their_reset_values(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not on the PATH")
    scenario, expected = bench.register_scenario()
    result = cosim.run("registers", Parameters.nominal(), scenario, base=tmp_path)
    assert bench.register_case(result, expected) == []


def test_scenario_without_duration_fails(tmp_path):
    with pytest.raises(CosimError):
        cosim.run("endless", Parameters.nominal(), {}, base=tmp_path)


def test_scenario_with_an_unknown_action_fails(tmp_path):
    scenario = dict(duration=1e-6, actions=[dict(at=0.5e-6, supply_on=False)])
    with pytest.raises(CosimError):
        cosim.run("unknown", Parameters.nominal(), scenario, base=tmp_path)


def test_scenario_waiting_for_an_unknown_pin_fails(tmp_path):
    scenario = dict(duration=1e-6, stop_after={"lock": 1e-6})
    with pytest.raises(CosimError):
        cosim.run("unknown", Parameters.nominal(), scenario, base=tmp_path)


def test_garbled_parameters_fail():
    values = Parameters.nominal().to_dict()
    values["tuning_hz"] = values["tuning_hz"][:10]
    with pytest.raises(ModelError):
        Parameters.from_dict(values)
