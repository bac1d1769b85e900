import numpy as np
import pytest

from ammolite import fits
from ammolite.fits import FitError

VDD = 1.8
GAIN = 5.9e-6
AMPLITUDE = 1e-6
STATIC = "i(vhold_source) = 1.05e-05\ni(vhold_sink) = -9.7e-06\n"


class Stepped:
    """A corner whose pump run returns pulses of known charge on a uniform grid of the asked step."""

    def __init__(self, charges, overlap=130e-12, spoil=None):
        self.charges = charges
        self.overlap = overlap
        self.spoil = spoil
        self.asked = None
        self.cpu = {}
        self.vdd = VDD

    def transient(self, name, lines, probes, stop, step):
        self.asked = dict(lines=lines, stop=stop, step=step)
        time = np.arange(0.0, stop + step / 2, step)
        current = np.zeros_like(time)
        up = np.zeros_like(time)
        down = np.zeros_like(time)
        refd = [1e-9 + k / fits.FREF for k in range(len(self.charges) + 1)]
        for edge, charge in zip(refd[1:], self.charges):
            start = int(round((edge + 100e-12) / step))
            samples = int(round(abs(charge) / AMPLITUDE / step)) - 1
            current[start:start + samples + 1] = np.sign(charge) * AMPLITUDE
            first = int(round((edge + 600e-12) / step))
            up[first:first + int(round(self.overlap / step))] = VDD
            down[first:first + int(round(self.overlap / step))] = VDD
        if self.spoil == "nan":
            current[len(current) // 2] = np.nan
        if self.spoil == "short":
            keep = time < refd[-1]
            time, current, up, down = time[keep], current[keep], up[keep], down[keep]
        return time, {"i(vhold)": current, "v(up)": up, "v(dn)": down}

    def printed(self, name, lines, control):
        return STATIC

    def edges(self, time, vectors, node, rising=True):
        return fits.Corner.edges(self, time, vectors, node, rising)


def known_charges():
    # whole multiples of the pulse's charge on one 2 ps step, so that the trapezoid is exact
    unit = AMPLITUDE * fits.PUMP_STEP
    return [unit * round((GAIN * offset + 0.02e-15) / unit) for offset in fits.PUMP_OFFSETS]


def test_pump_fit_reads_each_cycle_charge_back():
    expected = known_charges()
    corner = Stepped(expected)
    offsets, charges, source, sink, overlap = fits.fit_pump(corner)
    assert offsets == list(fits.PUMP_OFFSETS)
    assert charges == pytest.approx(expected, rel=1e-9, abs=1e-21)
    assert len(set(charges)) == len(charges)
    assert source == pytest.approx(10.5e-6) and sink == pytest.approx(9.7e-6)
    assert overlap == pytest.approx(130e-12, abs=2 * fits.PUMP_STEP)


def test_pump_run_steps_uniformly_without_a_breakpoint_grid():
    corner = Stepped(known_charges())
    fits.fit_pump(corner)
    assert corner.asked["step"] <= 2e-12
    pwl = [line for line in corner.asked["lines"] if "pwl(" in line]
    assert len(pwl) == 2
    for line in pwl:
        points = line.split("pwl(")[1].rstrip(")").split()
        assert np.min(np.diff([float(value) for value in points[::2]])) >= 40e-12


@pytest.mark.parametrize("spoil", ["nan", "short"])
def test_pump_fit_fails_on_a_spoilt_run(spoil):
    with pytest.raises(FitError):
        fits.fit_pump(Stepped(known_charges(), spoil=spoil))


def test_pump_fit_fails_without_a_reset_overlap():
    with pytest.raises(FitError):
        fits.fit_pump(Stepped(known_charges(), overlap=0.0))
