import numpy as np
import pytest

from scripts import pump_probe

SUPPLY = 1.8
STEP = 0.5e-12
EDGE = 20e-12


def pulse(time, start, stop):
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return np.minimum(rise, fall)


def columns(up_current=5e-6, dn_current=5e-6, dn_first=False):
    # 100 ps of overlap after the later start, the up switch 1 ns into each cycle, dn shifted by the offset
    time = np.arange(0, 81e-9, STEP)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    i_up = np.zeros_like(time)
    i_dn = np.zeros_like(time)
    for index, offset in enumerate(pump_probe.OFFSETS_PS):
        start = pump_probe.FIRST_CYCLE + index * pump_probe.PERIOD + 1e-9
        up_start, dn_start = start, start + offset * 1e-12
        if dn_first:
            up_start, dn_start = dn_start, up_start
        stop = max(up_start, dn_start) + 100e-12
        up += pulse(time, up_start, stop)
        dn += pulse(time, dn_start, stop)
        i_up += up_current * ((time >= up_start) & (time < stop))
        i_dn -= dn_current * ((time >= dn_start) & (time < stop))
    names = dict.fromkeys(pump_probe.NODES, np.zeros_like(time))
    names.update({"time": time, "v(refd)": np.full_like(time, SUPPLY), "v(up)": SUPPLY * up,
                  "v(upb)": SUPPLY * (1 - up), "v(dn)": SUPPLY * dn, "v(dnb)": SUPPLY * (1 - dn),
                  "i(vvctrl)": i_up, "i(vvctrl_dn)": i_dn})
    return names


def test_charges_and_widths_of_known_pulses():
    rows = pump_probe.sweep(columns(up_current=4e-6, dn_current=6e-6))
    late = rows[-1]
    assert late["offset_ps"] == 20
    assert late["upb_width_ps"] == pytest.approx(120, abs=0.5)
    assert late["dn_width_ps"] == pytest.approx(100, abs=0.5)
    assert late["charge_up_fc"] == pytest.approx(4e-6 * 120e-12 * 1e15, rel=0.01)
    assert late["charge_dn_fc"] == pytest.approx(-6e-6 * 100e-12 * 1e15, rel=0.01)
    early = rows[0]
    assert early["upb_width_ps"] == pytest.approx(100, abs=0.5)
    assert early["dn_width_ps"] == pytest.approx(120, abs=0.5)


def test_swapped_edges_swap_the_widths():
    rows = pump_probe.sweep(columns(dn_first=True))
    assert rows[-1]["dn_width_ps"] == pytest.approx(120, abs=0.5)
    assert rows[-1]["upb_width_ps"] == pytest.approx(100, abs=0.5)
    assert rows[-1]["charge_up_fc"] == pytest.approx(0.5, rel=0.01)


def test_reads_written_columns_and_refuses_a_missing_one():
    data = columns()
    names = ["time"] + list(pump_probe.NODES)
    rows = np.column_stack([data[name][:2000] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    read = pump_probe.read_columns(text)
    assert read["v(refd)"][5] == pytest.approx(SUPPLY)
    with pytest.raises(pump_probe.ProbeError, match="i\\(vvctrl_dn\\)"):
        pump_probe.read_columns(text.replace("i(vvctrl_dn)", "i(other)", 1))
    with pytest.raises(pump_probe.ProbeError):
        pump_probe.read_columns(text.splitlines()[0] + "\n1 2 x\n")


def test_a_missing_pulse_fails():
    data = columns()
    data["v(dn)"] = np.zeros_like(data["time"])
    with pytest.raises(pump_probe.ProbeError, match="rising crossing"):
        pump_probe.sweep(data)


def test_deck_splits_the_down_switch_and_refuses_other_decks():
    deck = "title\n" + pump_probe.PUMP + "\n.control\nac lin 1 1 1\n.endc\n.end\n"
    cells = (".subckt cp vdd vss up upb dn dnb ibias_cp ftl_en preset vpreset vctrl\n"
             "xsteer_down vctrl dn steer_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n")
    text = pump_probe.split_deck(deck, cells, "/tmp/probe.data")
    assert "xcp vctrl_dn vdd_measured" in text and text.count("cp_split") == 2
    assert "xsteer_down vctrl_dn dn steer_sink" in text
    assert "vvctrl_dn vctrl_dn 0 0.9" in text and "ac lin" not in text
    with pytest.raises(pump_probe.ProbeError):
        pump_probe.split_deck(deck.replace("xcp ", "xother "), cells, "/tmp/probe.data")
    with pytest.raises(pump_probe.ProbeError):
        pump_probe.split_deck(deck, cells.replace("xsteer_down", "xsteer_other"), "/tmp/probe.data")
