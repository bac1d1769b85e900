import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# worst slacks of one corner

def test_corner_slacks_are_read_from_the_timing_section():
    assert flow.worst_slacks((CASES / "corner.log").read_text()) == (0.4847, 0.2486)


def test_corner_slacks_keep_their_sign():
    text = (CASES / "corner.log").read_text().replace("max 0.4847", "max -1.2700")
    assert flow.worst_slacks(text) == (-1.27, 0.2486)


@pytest.mark.parametrize("garble", [
    ("timing section ends", ""),
    ("worst slack min 0.2486\n", ""),
    ("worst slack max 0.4847", "worst slack max INF"),
    ("worst slack max 0.4847", "worst slack max 0.48a"),
    ("worst slack min 0.2486", "worst slack min 0.2486\nworst slack min 0.1"),
])
def test_a_missing_or_garbled_timing_section_fails(garble):
    text = (CASES / "corner.log").read_text().replace(*garble)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_an_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


# worst over corners

def test_worst_slack_over_corners_in_either_order():
    first = ("ss_100C_1v60", 0.5, -0.02, 5.0)
    second = ("ff_n40C_1v95", -0.3, 0.2, 5.0)
    for timed in ([first, second], [second, first]):
        assert flow.corner_figures(timed, 2) == [
            "setup_slack_ns = -0.3000", "hold_slack_ns = -0.0200", "derate_pct = 5.00", "timed_corners = 2"]


def test_a_corner_left_untimed_prints_no_worst_slack():
    figures = flow.corner_figures([("ss_100C_1v60", 0.5, 0.1, 5.0)], 3)
    assert figures == ["derate_pct = 5.00", "timed_corners = 1"]
    assert flow.corner_figures([], 3) == ["timed_corners = 0"]


# derate read back

def test_derate_is_the_least_of_the_design_wide_early_and_late_factors():
    assert flow.derate_pct((CASES / "applied.sdc").read_text()) == pytest.approx(3.0)


def test_derate_reads_a_late_factor_under_the_early_one():
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)
    text = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)


def test_five_percent_reads_exactly_five():
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == 5.0


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500 [get_cells {u1}]\n",
])
def test_a_missing_derate_fails(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# routed layout

def test_route_violations_are_the_last_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 2


def test_route_violations_need_a_finished_route():
    text = (CASES / "route.log").read_text().replace("Complete detail routing", "Start detail routing")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_violations_are_the_last_check():
    assert flow.antenna_violations((CASES / "route.log").read_text()) == 1


def test_antenna_violations_without_a_summary_fail():
    text = (CASES / "route.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text.replace("ANT-0001", "ANT-9999"))
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("")
