import math

import pytest

from ammolite import fits, loopgain
from ammolite.fits import FitError
from ammolite.loopgain import Loop, LoopError
from ammolite.model import Parameters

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


def test_a_quarter_resistor_costs_margin():
    parameters = Parameters.nominal()
    quarter = parameters.replace(filter_resistance=parameters.filter_resistance / 4)
    assert loopgain.summary(parameters)["phase_margin_deg"] > 50
    assert loopgain.summary(quarter)["phase_margin_deg"] < 50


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
    points = {(code, 0.9): 1e9 / (1 + 0.02 * code) for code in (0, 1, 2)}
    with pytest.raises(FitError):
        fits.band_law(points, (0.5, 0.9, 1.3))


def test_band_law_reads_a_binary_bank():
    def frequency(code, vctrl):
        return (1 + 0.1 * (vctrl - 0.9)) / (0.6e-9 + 0.02e-9 * code)
    points = {(code, 0.9): frequency(code, 0.9) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    points.update({(code, vctrl): frequency(code, vctrl) for code in (15, 26) for vctrl in (0.5, 1.3)})
    capacitance, laws, error = fits.band_law(points, (0.5, 0.9, 1.3))
    assert error < 1e-9
    a, b = laws[0.5]
    assert 1 / (a + b * capacitance(40)) == pytest.approx(frequency(40, 0.5), rel=1e-9)
