# Control logic flow

The control logic (rtl/, top ammolite_ctrl) is placed and routed by the stock OpenROAD-flow-scripts flow of $FLOW_HOME on the sky130hd platform. `make flow` runs `python3 scripts/flow.py`, which runs the flow into build/flow (or $SIGNOFF_DIR/flow under signoff, as the bench flow of signoff/ammolite.toml), times the routed layout at each Liberty corner in an OpenROAD session of its own and prints the figures. Every run starts from an empty work folder. The design's settings are in flow/config.mk and its constraints in flow/ammolite_ctrl.sdc.

![routed logic](../figures/flow_layout.png)

The plot shows the routing metals (met1 to met5) of the final GDS of the run named under Results, drawn by `make figures-flow FLOW_GDS=build/runs/flow_try2/spec/flow/tt_27c_1v80/flow/results/sky130hd/ammolite_ctrl/base/6_final.gds` (scripts/plot_flow_layout.py, KLayout in batch mode). Without FLOW_GDS the target draws the GDS of `make flow`.

## Flow settings

Synthesis reads the SystemVerilog through yosys read_slang (SYNTH_HDL_FRONTEND = slang) and maps to the platform's typical library. The platform's adder map is switched off (ADDER_MAP_FILE empty), because its full-adder chains missed setup on the long-count path (doc/notes/logic-flow-adder-map.md). Placement, clock tree and routing repair timing at three Liberty views of the kit at once.

| flow corner | Liberty view of sky130_fd_sc_hd | used for |
|---|---|---|
| slow | ss_100C_1v60 | setup |
| cold | ss_n40C_1v60 | setup, the slowest view at 1.60 V (doc/notes/logic-flow-cold-corner.md) |
| fast | ff_n40C_1v95 | hold |

The kit has no 125 C view, so the slow views at 1.60 V stand in for 125 C at 1.71 V. Repair runs with a setup margin of 0.2 ns and a hold margin of 0.1 ns. The core is sized for 40 % utilization with a placement density of 0.6.

## Constraints

| item | value |
|---|---|
| clk_ref | 10.0 ns (100 MHz) |
| pre_clk | 12.5 ns (80 MHz), against about 63 MHz in the fastest band at the fast corner |
| uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| inputs | rst_n and the register port, 2.0 ns max and 0.5 ns min after clk_ref, driven by sky130_fd_sc_hd__buf_2 |
| outputs | 2.0 ns max and 0.0 ns min, after clk_ref, and after pre_clk for ref_lost, 20 fF load each |
| crossings | 10.0 ns max delay between the clocks in both directions, without clock latency, and no hold check |

Every signal between the two clocks either passes a synchroniser (sync_bit, reset_sync) or is held_count, which stays still for a whole window after its toggle. The max delay keeps each crossing within one reference period, so that held_count settles before its toggle is sampled.

## Timing after routing

Each corner is timed alone: the session reads the routed ODB, one Liberty view, the SDC and the flow's SPEF (OpenRCX, 6_final.spef), with clocks propagated. The derate is read back from the constraints as the session applied them (write_sdc), not from the source.

| Liberty view | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 0.525 | 0.274 |
| ss_n40C_1v60 | 0.344 | 0.133 |
| ff_n40C_1v95 | 1.978 | 0.099 |

The worst setup path is the sequencer's long count into band_next at ss_n40C_1v60. The 33 drivers that the SPEF leaves unannotated are tie cells, clock-tree load cells and the six unused reg_wdata inputs.

## Results

| figure | value |
|---|---|
| setup_slack_ns | 0.3438 |
| hold_slack_ns | 0.0985 |
| timed_corners | 3 |
| derate_pct | 5.00 |
| route_violations (the detailed router's last count) | 0 |
| antenna_violations (the router's final antenna check) | 0 |
| standard cells | 2281, of which 218 flip-flops and 455 taps |
| cell area | 17 338 um² |
| die | 190.56 um x 190.56 um, core 34 798 um² |
| CPU of the bench | 485 s (466.3 s user, 19.0 s system), 5 min 30 s wall |

The figures come from `signoff sim signoff/ammolite.toml flow --out build/runs/flow_try2` on commit 132de90 (RTL as of commit f350736), on this machine, with OpenROAD at two threads. Two earlier runs of the same flow settings gave the same figures to the last digit, at 500 and 501 s of CPU. The CPU was measured with /usr/bin/time around that command. Detailed routing takes about 300 s of it and global routing with its repair about 115 s.
