import math

import pytest

from ammolite import fits, loopgain
from ammolite.fits import FitError
from ammolite.loopgain import Loop, LoopError
from ammolite.model import TUNING_VCTRL, Parameters

GAIN, R, C1, KVCO, RATIO, FREF = 1.7e-5, 20e3, 100e-12, 141e6, 10, 100e6


def second_order(gain):
    """Crossover, margin and -3 dB bandwidth of G = K (1 + s tau) / s^2, the loop with C2 gone."""
    k = gain * KVCO / (RATIO * C1)
    tau = R * C1
    crossover = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    zeta = tau * math.sqrt(k) / 2
    spread = 1 + 2 * zeta * zeta
    bandwidth = math.sqrt(k) * math.sqrt(spread + math.sqrt(spread * spread + 1))
    return crossover / (2 * math.pi), math.degrees(math.atan(crossover * tau)), bandwidth / (2 * math.pi)


def without_c2(gain):
    return Loop(gain, R, C1, C1 * 1e-9, KVCO, RATIO, FREF)


def test_loop_without_c2_matches_the_second_order_answer():
    crossover, margin, bandwidth = second_order(GAIN)
    loop = without_c2(GAIN)
    assert loop.crossover() == pytest.approx(crossover, rel=1e-5)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-4)


def test_twice_the_gain_is_told_apart():
    crossover, margin, bandwidth = second_order(GAIN)
    loop = without_c2(2 * GAIN)
    assert loop.crossover() != pytest.approx(crossover, rel=0.05)
    assert loop.phase_margin() != pytest.approx(margin, abs=1.0)
    assert loop.bandwidth() != pytest.approx(bandwidth, rel=0.05)


def test_c2_takes_its_pole_off_the_margin():
    loop = Loop(GAIN, R, C1, 5e-12, KVCO, RATIO, FREF)
    omega = 2 * math.pi * loop.crossover()
    pole = R * C1 * 5e-12 / (C1 + 5e-12)
    expected = math.degrees(math.atan(omega * R * C1) - math.atan(omega * pole))
    assert loop.phase_margin() == pytest.approx(expected, abs=0.01)


def test_a_swapped_sign_is_refused():
    with pytest.raises(LoopError):
        Loop(-GAIN, R, C1, 5e-12, KVCO, RATIO, FREF)
    with pytest.raises(LoopError):
        Loop(GAIN, R, C1, 5e-12, -KVCO, RATIO, FREF)
    with pytest.raises(LoopError):
        Loop(GAIN, R, C1, 5e-12, KVCO, RATIO, FREF, beta=1.2)


def test_injection_makes_the_loop_type_one():
    beta = 0.4
    loop = Loop(GAIN, R, C1, 5e-12, KVCO, RATIO, FREF, beta)
    # well below the filter's zero the loop is an integrator of gain g Kvco (1 - beta) / (N fref beta Ctot)
    expected = GAIN * KVCO * (1 - beta) / (RATIO * FREF * beta * (C1 + 5e-12)) / (2 * math.pi)
    assert loop.crossover() == pytest.approx(expected, rel=0.02)
    assert 85 < loop.phase_margin() < 95
    assert loop.phase(1.0) == pytest.approx(-90, abs=0.1)


def test_worst_picks_in_both_orders():
    low, high = dict(margin=48.0, name="low"), dict(margin=61.0, name="high")
    assert loopgain.worst([low, high], "margin", "min")["name"] == "low"
    assert loopgain.worst([high, low], "margin", "min")["name"] == "low"
    assert loopgain.worst([low, high], "margin", "max")["name"] == "high"
    assert loopgain.worst([high, low], "margin", "max")["name"] == "high"
    with pytest.raises(LoopError):
        loopgain.worst([], "margin", "min")
    with pytest.raises(LoopError):
        loopgain.worst([low, dict(margin=float("nan"))], "margin", "min")


def test_summary_of_the_typical_set_takes_the_worst_cases():
    summary = loopgain.summary(Parameters.nominal())
    margins = [case["margin"] for case in summary["cases"]]
    bandwidths = [case["bandwidth"] for case in summary["cases"] if case["injection"] == "off"]
    assert summary["phase_margin_deg"] == min(margins)
    assert summary["tracking_bw_mhz"] == pytest.approx(max(bandwidths) / 1e6)
    assert {case["ratio"] for case in summary["cases"]} == {8, 10}
    assert {case["injection"] for case in summary["cases"]} == {"on", "off"}
    assert sorted({case["vctrl"] for case in summary["cases"]}) == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9, 1.0,
                                                                                  1.1, 1.2])
    assert {case["ratio"] for case in summary["lock_cases"]} == {8, 10}
    assert summary["phase_margin_lock_deg"] == min(case["margin"] for case in summary["lock_cases"])


def scale(code):
    return 1 + 1e-3 * (63 - code)


def stepped(gains):
    """The typical set with the step gains (Hz/V) in every band, a little more in the faster bands."""
    parameters = Parameters.nominal()
    table = []
    for code, row in enumerate(parameters.tuning_hz):
        values = [row[0]]
        for gain in gains:
            values.append(values[-1] + scale(code) * gain * 0.1)
        table.append(values)
    return parameters.replace(tuning_hz=table)


FLAT, USUAL, STEEP = 10e6, 40e6, 150e6


@pytest.mark.parametrize("flat, steep", [(0, 7), (7, 0)])
def test_the_worst_steps_of_a_known_curve_are_found(flat, steep):
    gains = [USUAL] * 8
    gains[flat], gains[steep] = FLAT, STEEP
    parameters = stepped(gains)
    summary = loopgain.summary(parameters)
    tuning = parameters.parts()["tuning"]
    fast = loopgain.chosen_band(parameters, tuning, 8) - 1
    slow = loopgain.chosen_band(parameters, tuning, 10) + 1

    # the widest bandwidth: the steep step of the fastest band at N = 8
    widest = summary["worst_bandwidth"]
    assert (widest["vctrl"], widest["band"], widest["ratio"]) == (pytest.approx(0.5 + 0.1 * steep), fast, 8)
    kvco = STEEP * scale(fast)
    assert widest["kvco"] == pytest.approx(kvco, rel=1e-9)
    loop = Loop(widest["gain"], parameters.filter_resistance, parameters.filter_c1, parameters.filter_c2, kvco, 8,
                parameters.fref)
    assert summary["tracking_bw_mhz"] == pytest.approx(loop.bandwidth() / 1e6, rel=1e-9)

    # the least margin: the flat step of the slowest band at N = 10, injection off
    least = summary["worst_margin"]
    assert (least["vctrl"], least["band"], least["ratio"], least["injection"]) == \
        (pytest.approx(0.5 + 0.1 * flat), slow, 10, "off")
    assert least["kvco"] == pytest.approx(FLAT * scale(slow), rel=1e-9)


def test_step_gains_are_the_chords_of_the_table():
    gains = [20e6, 30e6, 45e6, 70e6, 100e6, 150e6, 220e6, 330e6]
    parameters = stepped(gains)
    tuning = parameters.parts()["tuning"]
    found = loopgain.steps(tuning, 16)
    assert [low for low, _ in found] == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
    assert [kvco for _, kvco in found] == pytest.approx([scale(16) * gain for gain in gains], rel=1e-9)


def test_the_lock_margin_uses_the_gain_at_the_lock_vctrl():
    parameters = stepped([20e6, 30e6, 45e6, 70e6, 100e6, 150e6, 220e6, 330e6])
    tuning = parameters.parts()["tuning"]
    summary = loopgain.summary(parameters)
    for case in summary["lock_cases"]:
        target = case["ratio"] * parameters.fref
        assert tuning.frequency(case["band"], case["vctrl"]) == pytest.approx(target, rel=1e-12)
        assert case["kvco"] == pytest.approx(tuning.gain(case["band"], case["vctrl"]), rel=1e-12)
    assert summary["phase_margin_lock_deg"] >= summary["phase_margin_deg"] - 1e-9


def test_a_band_that_misses_its_target_has_no_lock_margin():
    parameters = Parameters.nominal()
    slow = parameters.replace(tuning_hz=[[value * 0.5 for value in row] for row in parameters.tuning_hz])
    with pytest.raises(LoopError):
        loopgain.lock_cases(slow)


def test_a_quarter_resistor_costs_margin():
    parameters = Parameters.nominal()
    quarter = parameters.replace(filter_resistance=parameters.filter_resistance / 4)
    assert loopgain.summary(parameters)["phase_margin_deg"] > 50
    assert loopgain.summary(parameters)["phase_margin_lock_deg"] > 50
    assert loopgain.summary(quarter)["phase_margin_deg"] < 50
    assert loopgain.summary(quarter)["phase_margin_lock_deg"] < 50


ENVIRONMENT = dict(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8")


def test_fit_needs_its_environment(tmp_path):
    with pytest.raises(FitError):
        fits.Corner({key: value for key, value in ENVIRONMENT.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(FitError):
        fits.Corner(dict(ENVIRONMENT, SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                         SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path)))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(FitError):
        fits.Corner(dict(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                         SIGNOFF_VDD="high", SIGNOFF_DIR=str(tmp_path)))


def test_fit_serves_n10_alone_or_both():
    for ratios in ((8,), (10, 9), ()):
        with pytest.raises(FitError):
            fits.fit(ENVIRONMENT, ratios=ratios)


class Printing:
    """A corner whose decks print a given text instead of running."""

    def __init__(self, text):
        self.text = text
        self.cpu = {}

    def printed(self, name, lines, control):
        return self.text


def impedance_rows(resistance, c1, c2):
    rows = []
    for index in range(101):
        frequency = 10 ** (index / 10)
        s = 2j * math.pi * frequency
        value = loopgain.filter_impedance(s, resistance, c1, c2)
        rows.append(f"{index}\t{frequency:.6e}\t{value.real:.9e}\t{value.imag:.9e}")
    return "\n".join(rows) + "\n"


def test_filter_fit_reads_r_c1_c2_back():
    resistance, c1, c2, error = fits.fit_filter(Printing(impedance_rows(5.1e3, 99e-12, 5.2e-12)))
    assert resistance == pytest.approx(5.1e3, rel=1e-4)
    assert c1 == pytest.approx(99e-12, rel=1e-4)
    assert c2 == pytest.approx(5.2e-12, rel=1e-4)


@pytest.mark.parametrize("text", ["", "0\t1.0\tnan\n" * 3, "no such vector\n"])
def test_filter_fit_fails_on_a_garbled_run(text):
    with pytest.raises(FitError):
        fits.fit_filter(Printing(text))


def test_band_law_needs_enough_codes():
    with pytest.raises(FitError):
        fits.band_law({code: 1e9 / (1 + 0.02 * code) for code in (0, 1, 2)})


def binary(code, vctrl=0.9):
    return (1 + 0.1 * (vctrl - 0.9)) / (0.6e-9 + 0.02e-9 * code)


def test_band_law_reads_a_binary_bank():
    law, error = fits.band_law({code: binary(code) for code in fits.LAW_CODES})
    assert error < 1e-9
    assert law(40) == pytest.approx(binary(40), rel=1e-9)
    # a bank whose bit 5 weighs 5 % more is read as such
    heavy = {code: 1 / (0.6e-9 + 0.02e-9 * (code + 1.6 * ((code >> 5) & 1))) for code in fits.LAW_CODES}
    law, _ = fits.band_law(heavy)
    assert law(40) == pytest.approx(heavy[32] * (0.6e-9 + 0.02e-9 * 33.6) / (0.6e-9 + 0.02e-9 * 41.6), rel=1e-9)


def knee_row(code, scale=1.0):
    """A bent tuning shape of the bank: flat below 0.9 V, steep above."""
    return [scale * binary(code) * (1 + 0.02 * (v - 0.5) + 0.15 * max(v - 0.9, 0) ** 2) for v in TUNING_VCTRL]


def straight_row(code):
    return [binary(code, v) for v in TUNING_VCTRL]


def test_tuning_table_keeps_measured_bands_and_scales_the_nearest_shape():
    measured = {code: knee_row(code) for code in range(13, 18)}
    measured.update({code: straight_row(code) for code in range(30, 35)})
    preset = {code: binary(code, 0.9) for code in fits.LAW_CODES}
    preset[8] *= 1.01
    law, _ = fits.band_law({code: binary(code) for code in fits.LAW_CODES})
    table = fits.tuning_table(measured, preset, law, 0.9)
    assert len(table) == 64
    assert table[15] == measured[15]
    assert table[31] == measured[31]

    # band 20 lies nearer band 17 than band 30 in frequency, band 28 nearer band 30
    from ammolite.model import Curve
    centre = {code: Curve(TUNING_VCTRL, row).frequency(0.9) for code, row in measured.items()}
    assert table[20] == pytest.approx([value * binary(20) / centre[17] for value in measured[17]], rel=1e-12)
    assert table[28] == pytest.approx([value * binary(28) / centre[30] for value in measured[30]], rel=1e-12)
    # a law code takes the frequency measured at the preset, not the law's
    assert Curve(TUNING_VCTRL, table[8]).frequency(0.9) == pytest.approx(preset[8], rel=1e-12)
    assert table[8] == pytest.approx([value * preset[8] / centre[13] for value in measured[13]], rel=1e-12)


def test_tuning_table_refuses_a_measured_band_that_falls():
    measured = {code: knee_row(code) for code in range(13, 18)}
    measured[14][6] = measured[14][5]
    law, _ = fits.band_law({code: binary(code) for code in fits.LAW_CODES})
    with pytest.raises(FitError, match="band 14"):
        fits.tuning_table(measured, {}, law, 0.9)
