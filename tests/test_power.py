from pathlib import Path

import numpy as np
import pytest

from ammolite import power
from ammolite.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def supply_run(blocks):
    """A run of 100 ns at 1 ps whose meters carry the given functions of time."""
    time = np.arange(0.0, 100e-9, 1e-12)
    return time, {power.meter_vector(block): current(time) for block, current in blocks.items()}


# per-block averaging

def test_block_power_of_known_currents():
    def pulsed(time):
        # 2 mA for the first quarter of every 10 ns cycle
        return np.where((time % 10e-9) < 2.5e-9, 2e-3, 0.0)

    time, vectors = supply_run({"ring": lambda time: np.full(time.shape, 1e-3), "pfd": pulsed})
    watts = power.block_power(time, vectors, ["ring", "pfd"], 20e-9, 80e-9, VDD)
    assert watts["ring"] == pytest.approx(1.8e-3, rel=1e-6)
    assert watts["pfd"] == pytest.approx(0.9e-3, rel=2e-3)


def test_block_power_reads_only_its_window():
    def stepped(time):
        return np.where(time < 50e-9, 1e-3, 3e-3)

    time, vectors = supply_run({"outbuf": stepped})
    early = power.block_power(time, vectors, ["outbuf"], 10e-9, 40e-9, VDD)["outbuf"]
    late = power.block_power(time, vectors, ["outbuf"], 60e-9, 90e-9, VDD)["outbuf"]
    assert early == pytest.approx(1.8e-3, rel=1e-6)
    assert late == pytest.approx(5.4e-3, rel=1e-6)


def test_missing_supply_current_fails():
    time, vectors = supply_run({"ring": lambda time: np.full(time.shape, 1e-3)})
    with pytest.raises(MeasurementError, match="bias"):
        power.block_power(time, vectors, ["ring", "bias"], 10e-9, 90e-9, VDD)


def test_reversed_window_fails():
    time, vectors = supply_run({"ring": lambda time: np.full(time.shape, 1e-3)})
    with pytest.raises(MeasurementError):
        power.block_power(time, vectors, ["ring"], 90e-9, 10e-9, VDD)


def test_top_level_meter_has_no_instance():
    assert power.meter_vector("logic", instance=None) == "i(vmeter_logic)"
    assert power.meter_vector("ring") == "i(v.xtop.vmeter_ring)"


# lock check

def test_lock_check_passes_ten_cycles():
    out = np.arange(0.3e-9, 60e-9, 1e-9)
    ref = np.arange(5e-9, 55e-9, 10e-9)
    assert power.check_lock(out, ref, 10).tolist() == [10, 10, 10, 10]


def test_lock_check_fails_on_a_slipped_cycle():
    out = np.arange(0.3e-9, 60e-9, 1e-9)
    # the ring runs slow for one reference cycle and loses an edge there
    out = np.delete(out, 27)
    out[27:] += 0.02e-9
    ref = np.arange(5e-9, 55e-9, 10e-9)
    with pytest.raises(MeasurementError, match="not locked"):
        power.check_lock(out, ref, 10)


def test_lock_check_fails_at_the_wrong_ratio():
    out = np.arange(0.3e-9, 60e-9, 1.25e-9)
    ref = np.arange(5e-9, 55e-9, 10e-9)
    with pytest.raises(MeasurementError):
        power.check_lock(out, ref, 10)


# top-level rewrite

def instances(text):
    return {line.split()[0]: line.split() for line in power.joined_lines(text) if line[:1].lower() == "x"}


def test_rewrite_keeps_every_port_but_vdd():
    text = (ROOT / "top" / "ammolite.spice").read_text()
    metered, blocks = power.metered_top(text)
    before, after = instances(text), instances(metered)
    assert before.keys() == after.keys()
    for name, tokens in before.items():
        block = tokens[-1]
        changed = after[name]
        assert len(changed) == len(tokens)
        for old, new in zip(tokens, changed):
            assert new == (f"vdd_{block}" if old == "vdd" and "vdd" in tokens[1:-1] else old)
    assert "lpf" not in blocks
    assert set(blocks) == {"bias", "injpulse", "ring", "div2", "div45", "pfd", "cp", "outbuf", "pre32"}
    for block in blocks:
        assert f"vmeter_{block} vdd vdd_{block} 0" in metered
    assert power.joined_lines(metered)[1] == power.joined_lines(text)[1]
    assert metered.rstrip().endswith(".ends")


def test_rewrite_refuses_a_block_used_twice():
    text = ".subckt top vdd vss a b\nx1 vdd vss a inv\nx2 vdd vss b inv\n.ends\n"
    with pytest.raises(MeasurementError, match="twice"):
        power.metered_top(text)


def test_rewrite_refuses_a_top_level_without_its_end():
    with pytest.raises(MeasurementError):
        power.metered_top(".subckt top vdd vss a\nx1 vdd vss a inv\n")


def test_rewrite_refuses_a_top_level_without_supplies():
    with pytest.raises(MeasurementError):
        power.metered_top(".subckt top a b\nx1 a b lpf\n.ends\n")


# synthesised logic

NETLIST = """module ammolite_ctrl(clk_ref, \\band[0] , locked);
  input clk_ref;
  wire clk_ref;
  output \\band[0] ;
  output locked;
  wire _1_;
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .CLK(clk_ref),
    .D(_1_),
    .Q(\\band[0] ),
    .RESET_B(_1_)
  );
  sky130_fd_sc_hd__conb_1 _8_ (
    .HI(_1_)
  );
  assign locked = \\band[0] ;
endmodule
"""

CELLS = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 HI LO VGND VNB VPB VPWR
R0 VPWR HI sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


def test_netlist_becomes_a_subcircuit_on_the_kit_pins():
    ports, cells, aliases = power.parse_netlist(NETLIST)
    assert ports == [("input", "clk_ref"), ("output", "band[0]"), ("output", "locked")]
    assert aliases == {"locked": "band[0]"}
    subcircuits = power.cell_subcircuits(CELLS, {cell for cell, _, _ in cells})
    text = power.logic_subckt(ports, cells, subcircuits, aliases)
    lines = text.splitlines()
    assert lines[0] == ".subckt ammolite_ctrl n_clk_ref n_band_0_ n_locked vpwr vgnd"
    assert "xn__7_ n_clk_ref n__1_ n__1_ vgnd vgnd vpwr vpwr n_band_0_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xn__8_ n__1_ open_n__8__lo vgnd vgnd vpwr vpwr sky130_fd_sc_hd__conb_1" in lines
    assert power.flip_flops(cells) == [("_7_", "sky130_fd_sc_hd__dfrtp_1")]


def test_an_assigned_output_port_is_joined_to_its_net():
    # the alias must reach the subcircuit, or the port locked would float
    ports, cells, aliases = power.parse_netlist(NETLIST)
    subcircuits = power.cell_subcircuits(CELLS, {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__conb_1"})
    text = power.logic_subckt(ports, cells, subcircuits, aliases)
    assert "n_locked" in text.splitlines()[0]
    assert "vjoin_n_locked n_locked n_band_0_ 0" in text


def test_a_pin_the_kit_cell_lacks_fails():
    ports, cells, _ = power.parse_netlist(NETLIST.replace(".D(_1_)", ".DE(_1_)"))
    with pytest.raises(MeasurementError, match="DE"):
        power.logic_subckt(ports, cells, power.cell_subcircuits(CELLS, {cell for cell, _, _ in cells}))


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(MeasurementError, match="dfxtp"):
        power.cell_subcircuits(CELLS, {"sky130_fd_sc_hd__dfxtp_1"})


def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError):
        power.parse_netlist("module ammolite_ctrl(a);\n  input b;\nendmodule\n")
    with pytest.raises(MeasurementError):
        power.parse_netlist(NETLIST.replace("assign locked = \\band[0] ;", "assign locked = 1'b1;"))


def test_flip_flop_states_set_both_polarities():
    flops = [("_7_", "sky130_fd_sc_hd__dfrtp_1"), ("_9_", "sky130_fd_sc_hd__dfstp_1")]
    text = " ".join(power.state_ic(flops, {"_7_": 1, "_9_": 0}, VDD))
    assert "v(xlogic.xn__7_.a_1108_47#)=1.8" in text
    assert "v(xlogic.xn__7_.a_1283_21#)=0" in text
    assert "v(xlogic.xn__9_.a_1032_413#)=0" in text
    assert "v(xlogic.xn__9_.a_1182_261#)=1.8" in text


def test_unknown_or_missing_flip_flop_state_fails():
    flops = [("_7_", "sky130_fd_sc_hd__dfrtp_1"), ("_9_", "sky130_fd_sc_hd__dfstp_1")]
    with pytest.raises(MeasurementError, match="_9_"):
        power.read_states("state _7_ 1\n", flops)
    with pytest.raises(MeasurementError, match="x"):
        power.read_states("state _7_ 1\nstate _9_ x\n", flops)
    assert power.read_states("state _7_ 1\nstate _9_ 0\n", flops) == {"_7_": 1, "_9_": 0}


def test_a_flip_flop_of_unknown_nodes_fails():
    with pytest.raises(MeasurementError, match="dfxtp"):
        power.flip_flops([("sky130_fd_sc_hd__dfxtp_1", "_3_", {"CLK": "c", "D": "d", "Q": "q"})])


def test_snapshot_lies_in_both_clocks_low_halves():
    for frequency in (1.0e9 / 32, 1.1e9 / 32):
        mode = power.Mode("test", frequency, 100, state=1)
        instant = mode.snapshot_ps()
        ref_phase = (instant - mode.REF_FIRST_PS) % (2 * mode.REF_HALF_PS)
        pre_phase = (instant - mode.PRE_FIRST_PS) % (2 * mode.pre_half_ps)
        assert ref_phase == 1.5 * mode.REF_HALF_PS
        assert mode.pre_half_ps + mode.MARGIN_PS <= pre_phase <= 2 * mode.pre_half_ps - mode.MARGIN_PS
        assert instant >= mode.REF_FIRST_PS + 2 * mode.REF_HALF_PS * 100


def test_clock_edges_after_the_snapshot_start_with_a_rise():
    mode = power.Mode("test", 1.0e9 / 32, 100, state=1)
    instant = mode.snapshot_ps()
    edges = mode.edges_ps(mode.REF_FIRST_PS, mode.REF_HALF_PS, instant, instant + 40_000)
    assert edges[0] == (2500, 1)
    assert [level for _, level in edges] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert np.allclose(np.diff([edge for edge, _ in edges]), 5000)


def test_status_word_gives_state_and_lock():
    assert power.status_state("status 0000000000001100\n") == (4, 1)
    assert power.status_state("status 0000000000000001\n") == (1, 0)
    with pytest.raises(MeasurementError):
        power.status_state("status 00000000000x0001\n")


def test_total_takes_the_larger_logic_mode_in_either_order():
    blocks = {"ring": 4e-3, "outbuf": 2.8e-3}
    assert power.total_power(blocks, {"search": 0.3e-3, "mission": 0.5e-3}) == pytest.approx(7.3e-3)
    assert power.total_power(blocks, {"search": 0.5e-3, "mission": 0.3e-3}) == pytest.approx(7.3e-3)


def test_total_refuses_a_missing_part_or_a_negative_supply():
    with pytest.raises(MeasurementError):
        power.total_power({"ring": 4e-3}, {})
    with pytest.raises(MeasurementError):
        power.total_power({"ring": -4e-3}, {"search": 0.3e-3})


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.294990e-04 1.220763e-05 2.738533e-09 8.417094e-04  96.4%
Combinational        1.417318e-05 1.756366e-05 2.279722e-09 3.173912e-05   3.6%
------------------------------------------------------------------------
Total                8.436723e-04 2.977128e-05 5.018248e-09 8.734486e-04 100.0%
"""


def test_power_report_total_is_read():
    internal, switching, leakage, total = power.reported_power(REPORT)
    assert total == pytest.approx(0.8734486e-3)
    assert internal == pytest.approx(0.8436723e-3)
    assert leakage == pytest.approx(5.018248e-9)


def test_power_report_without_total_or_with_parts_that_disagree_fails():
    with pytest.raises(MeasurementError):
        power.reported_power(REPORT.replace("Total ", "Sum "))
    with pytest.raises(MeasurementError):
        power.reported_power(REPORT.replace("8.734486e-04", "1.746897e-03"))
    with pytest.raises(MeasurementError):
        power.reported_power(REPORT.replace("8.734486e-04", "nan"))


def test_window_status_is_read_apart_from_the_snapshot_status():
    text = "status 0000000000000001\nwindow status 0000000000001100\n"
    assert power.status_state(text) == (1, 0)
    assert power.status_state(text, "window status") == (4, 1)
    with pytest.raises(MeasurementError):
        power.status_state("status 0000000000000001\n", "window status")


def test_gate_testbench_dumps_the_window_after_the_snapshot():
    ports = [("input", "clk_ref"), ("input", "pre_clk"), ("input", "rst_n"), ("input", "reg_we"),
             ("input", "reg_addr[0]"), ("input", "reg_wdata[0]"), ("output", "reg_rdata[0]")]
    mode = power.Mode("test", 1.0e9 / 32, 100, state=1)
    text = power.gate_testbench(ports, [("_7_", "sky130_fd_sc_hd__dfrtp_1")], mode, ["_1_"], 5_120_000, "a.vcd")
    lines = [line.strip() for line in text.splitlines()]
    snapshot = lines.index(f"#{mode.snapshot_ps()};")
    assert lines.index('$dumpvars(0, dut);') > snapshot
    assert "#5120000;" in lines
    assert '$display("state _7_ %b", dut._7_.Q);' in lines
    assert '$display("net _1_ %b", dut._1_);' in lines
    assert ".\\reg_addr[0] (reg_addr[0] )" in text


def test_flip_flop_currents_are_read_and_a_missing_one_fails():
    text = "flop_supply_a        =  9.329192e-07 from= 2e-08 to= 1.2e-07\nflop_clock_a = 3.310264e-07 from=2e-08\n"
    assert power.flop_currents(text) == pytest.approx((9.329192e-07, 3.310264e-07))
    with pytest.raises(MeasurementError, match="flop_clock_a"):
        power.flop_currents(text.splitlines()[0])
    with pytest.raises(MeasurementError):
        power.flop_currents(text.replace("9.329192e-07", "-9.329192e-07"))


def test_flip_flop_run_drives_every_pin():
    subcircuit = (["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], ".subckt f CLK D RESET_B VGND VNB VPB VPWR Q\n.ends")
    deck = power.flop_deck("t", "header.spice", subcircuit, "f", VDD)
    assert "xflop clk 0 high 0 0 vdd_cell vdd_cell q f" in deck.splitlines()
    with pytest.raises(MeasurementError, match="SCE"):
        power.flop_deck("t", "header.spice", (["CLK", "SCE"], ""), "f", VDD)
