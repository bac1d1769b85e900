import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift  # noqa: E402
from ring import BenchError  # noqa: E402


def test_margin_inside_known_answer():
    assert drift.margin(1.0e9, (0.96e9, 1.05e9)) == pytest.approx(4.0)


def test_margin_takes_the_nearer_end_in_both_orders():
    assert drift.margin(1.0e9, (1.02e9, 0.90e9)) == pytest.approx(2.0)
    assert drift.margin(1.0e9, (0.90e9, 1.02e9)) == pytest.approx(2.0)
    assert drift.margin(0.8e9, (0.78e9, 0.88e9)) == pytest.approx(2.5)
    assert drift.margin(0.8e9, (0.88e9, 0.78e9)) == pytest.approx(2.5)


def test_margin_of_a_band_too_slow_is_negative():
    assert drift.margin(1.0e9, (0.60e9, 0.70e9)) == pytest.approx(-30.0)


def test_margin_of_a_band_too_fast_is_negative():
    assert drift.margin(0.8e9, (1.0e9, 1.2e9)) == pytest.approx(-25.0)


@pytest.mark.parametrize("ends", [(0.9e9,), (0.9e9, 1.1e9, 1.2e9), (0.0, 1.1e9), (-1.0, 1.1e9),
                                  (math.nan, 1.1e9), ("0.9e9", 1.1e9), (0.9e9, math.inf)])
def test_garbled_ends_fail(ends):
    with pytest.raises(BenchError):
        drift.margin(1.0e9, ends)


def test_drift_split_known_answer():
    total, temperature, supply = drift.drift(800e6, 1200e6, 1080e6)
    assert total == pytest.approx(35.0)
    assert temperature == pytest.approx(50.0)
    assert supply == pytest.approx(-10.0)


def test_drift_split_of_a_cooling_part_is_negative():
    total, temperature, supply = drift.drift(1000e6, 650e6, 715e6)
    assert total == pytest.approx(-28.5)
    assert temperature == pytest.approx(-35.0)
    assert supply == pytest.approx(10.0)


@pytest.mark.parametrize("values", [(0.0, 1e9, 1e9), (1e9, -1.0, 1e9), (1e9, 1e9, math.nan), (1e9, None, 1e9)])
def test_drift_with_a_missing_frequency_fails(values):
    with pytest.raises(BenchError):
        drift.drift(*values)


def test_worst_in_both_orders():
    assert drift.worst({"warm_800": 2.0, "cool_1000": -3.0}) == ("cool_1000", -3.0)
    assert drift.worst({"cool_1000": -3.0, "warm_800": 2.0}) == ("cool_1000", -3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        drift.worst({})


def test_count_of_the_targets():
    assert drift.count_of(1.0e9) == pytest.approx(160.0)
    assert drift.count_of(0.8e9) == pytest.approx(128.0)


def test_search_ends_on_the_band_inside_the_window():
    counts = {code: 200 - 2.5 * code for code in range(64)}
    # coarse from 32 (120) to 20 (150), then code 16 reads exactly 160
    assert drift.search_ends(counts.__getitem__, 10) == {16}


def test_search_from_a_slow_start_at_n8():
    counts = {code: 190 - 1.5 * code for code in range(64)}
    # 142 at code 32, coarse to 36 (136), then single steps to code 40 at 130
    assert drift.search_ends(counts.__getitem__, 8) == {40}


def test_search_counts_both_readings_of_a_fractional_count():
    counts = {code: 202.5 - 2.5 * code for code in range(64)}
    # code 18 reads 157.5: 158 ends there, 157 steps on to code 17 at 160
    assert drift.search_ends(counts.__getitem__, 10) == {17, 18}


def test_search_between_adjacent_bands_keeps_the_nearer():
    counts = {code: 225 - 4 * code if code <= 15 else 220 - 4 * code for code in range(64)}
    # 156 at code 16 and 165 at code 15 both miss the window; 156 is nearer
    assert drift.search_ends(counts.__getitem__, 10) == {16}


def test_search_undoes_a_coarse_step_across_the_window():
    counts = {32: 145, 28: 167, 29: 161.5, 30: 156}
    # the coarse step to 28 crosses the window, single steps back reach 29 and 30, and 29 is nearer
    assert drift.search_ends(counts.__getitem__, 10) == {29}


def test_search_with_no_band_fast_enough_fails():
    counts = {code: 100.0 - 0.5 * code for code in range(64)}
    assert drift.search_ends(counts.__getitem__, 10) == {None}


def test_search_with_a_garbled_count_fails():
    with pytest.raises(BenchError):
        drift.search_ends(lambda code: math.nan, 10)
    with pytest.raises(BenchError):
        drift.search_ends(lambda code: "160", 10)


def test_parse_reads_one_line():
    assert drift.parse("x\ndrift_point 1.0E+09 -0.0008\n", "drift_point", 2) == [1e9, -0.0008]


@pytest.mark.parametrize("text", ["", "drift_point 1e9\n", "drift_point 1e9 abc\n", "drift_point 1e9 1\ndrift_point 1e9 1\n",
                                  "drift_point nan 1\n"])
def test_parse_of_garbled_output_fails(text):
    with pytest.raises(BenchError):
        drift.parse(text, "drift_point", 2)


def test_every_condition_is_held_at_the_three_others():
    found = drift.pairs()
    assert len(found) == 12 == len(set(found))
    assert all(search != run for search, run in found)
    assert {search for search, _ in found} == set(drift.CONDITIONS)


def test_pairs_fall_into_groups_of_two_and_four():
    groups = {}
    for search, run in drift.pairs():
        groups.setdefault(drift.group(search, run), set()).add((search, run))
    assert groups["s1"] == {("cold_high", "hot_low"), ("hot_low", "cold_high")}
    assert groups["other_diagonal"] == {("cold_low", "hot_high"), ("hot_high", "cold_low")}
    assert groups["temperature"] == {("cold_low", "hot_low"), ("hot_low", "cold_low"), ("cold_high", "hot_high"),
                                     ("hot_high", "cold_high")}
    assert groups["supply"] == {("cold_low", "cold_high"), ("cold_high", "cold_low"), ("hot_low", "hot_high"),
                                ("hot_high", "hot_low")}


def test_middle_takes_the_run_temperature_at_the_search_supply():
    assert drift.middle("cold_high", "hot_low") == "hot_high"
    assert drift.middle("hot_low", "cold_high") == "cold_low"
    assert drift.middle("cold_low", "hot_high") == "hot_low"
    assert drift.middle("hot_high", "cold_low") == "cold_high"


def test_group_margins_take_the_least_of_each_group_and_of_all():
    margins = {(search, run, n): 1.0 for search, run in drift.pairs() for n in (8, 10)}
    margins[("cold_high", "hot_low", 10)] = 0.5
    margins[("hot_low", "cold_high", 8)] = 0.25
    margins[("cold_low", "hot_low", 8)] = -2.0
    margins[("hot_high", "hot_low", 10)] = -1.0
    margins[("hot_high", "cold_low", 10)] = -3.0
    figures = drift.group_margins(margins)
    assert figures == {"s1_margin_pct": 0.25, "temperature_margin_pct": -2.0, "supply_margin_pct": -1.0,
                       "other_diagonal_margin_pct": -3.0, "hold_margin_pct": -3.0}


def test_group_margins_without_a_pair_of_a_group_fail():
    margins = {(search, run, 10): 1.0 for search, run in drift.pairs() if drift.group(search, run) != "supply"}
    with pytest.raises(BenchError):
        drift.group_margins(margins)
