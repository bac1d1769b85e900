# Feedback divider (div2, div45) and prescaler (pre32)

The feedback divider counts the ring's out_div tap down to the 100 MHz fb edge for the PFD. div2 halves the tap, and div45 divides div2's output by 4 (nsel = 0, N = 8) or by 5 (nsel = 1, N = 10) and retimes its output edge with a flip-flop clocked from the tap itself, so the counted edge reaches the PFD through one flip-flop. The prescaler pre32 divides the out_pre tap by 32 for the band-search counter. Every flip-flop is a true single-phase clock (TSPC) flip-flop of nine transistors (hold, precharge and output stages) plus a static output inverter, with a static reset added to the precharge stage. All devices are kit 1.8 V devices with junction areas written out and a wire estimate on each net.

## Ports

| cell | ports, in order |
|---|---|
| div2 | vdd vss clk rst out |
| div45 | vdd vss clk tap nsel rst out |
| pre32 | vdd vss clk rst out |

| port | function |
|---|---|
| clk | div2: the ring's out_div tap, rising edge counted, 1.6 fF. div45: div2's out. pre32: the ring's out_pre tap, 2.5 fF. |
| tap | div45 only: the ring's out_div tap, the same net as div2's clk, through a buffer of the same size as div2's |
| rst | 1 holds every flip-flop with out = 0, statically, with the clock running or stopped |
| nsel | div45 only: 1 selects N = 10, 0 selects N = 8; static |
| out | div2: 500 MHz at 1.0 GHz in, rising on every second rising clk edge. div45: fb, one rising edge per 4 or 5 clk periods, low for one tap period before it. pre32: input / 32 |

## Operation

A TSPC flip-flop samples on the rising clock edge. The hold stage inverts the data while the clock is low, the precharge stage is precharged high while the clock is low and evaluates right after the edge, and the output stage turns the precharge node into qbar. Reset cuts the precharge pfet stack with a series pfet and pulls the precharge node low with an nfet, which forces qbar high and the output inverter low without any clock.

div2 is one such flip-flop toggling on its own qbar, behind a two-inverter input buffer, so the counted edge is the rising edge of out_div and the ring node sees a single minimum inverter. Its output inverter drives the clock gates of div45 directly.

div45 is a Johnson counter of three flip-flops (count1 to count3) with nsel gating the third into the feedback, and a fourth flip-flop (retime) on the tap clock. count2 and count3 hold the complement of the Johnson state, so the reset state 000 is a state of both cycles. The decode of state 101 (count1 high, count2 low) is low for exactly one clk period, two tap periods, per output period. A NAND of its complement and clk gives select, which is low only in the first of those two tap periods, where clk is high. The retime flip-flop samples select on every rising tap edge, so fb falls on the tap edge before the counted one and rises on the counted edge, the same edge that div2's output rises on, one tap buffer and one clock-to-output delay after it. div2 and the counter are off the edge path. select and clk change a div2 delay after a tap edge, which is the flip-flop's hold margin. Because the retime flip-flop's qbar is high for only one tap period, it never has to hold a high level across an edge, which is the case in which a TSPC output stage dips (see the note "Dip on the fb output of the first div45").

| N | state sequence (count1 count2 count3), from reset | fb |
|---|---|---|
| 10 | 000, 010, 011, 111, 101 | low after 101 for one clock period |
| 8 | 000, 010, 111, 101 | low after 101 for one clock period |

Every unused state leads into the selected cycle within two clock periods. After rst falls, div2's output rises on the first rising clk edge that follows a full clk low phase, and fb rises on that same edge's retimed path. The first fb edge is thus one input edge after release, and every following fb edge is exactly N input edges later. The retime flip-flop samples select high at that first edge, because the reset state decodes high. Release must precede that clk edge by at least a precharge time, which the bench leaves at 0.6 ns.

pre32 is an input inverter and five toggling flip-flops in a ripple chain. The input inverter makes pre32 count falling edges of out_pre, which is immaterial to a prescaler, and keeps the tap's load at one small inverter.

## Sizing

The speed target (1.3 GHz for div2, 2.4 GHz at ff for pre32) is met with large margin by near-minimum devices, so widths are set by edge shape and leakage, not by speed.

| device group | W (um) n / p | L (um) | reason |
|---|---|---|---|
| hold stage | 0.42 / 0.84 each | 0.15 | pfets in series need half a cycle to rise, the nfet has a whole high phase |
| precharge stage | 0.64 / 0.84 | 0.15 | evaluates right after the edge, nfet stack wider than minimum |
| precharge reset | 0.42 / 0.84 | 0.15 | static only, pfet in series with the clock pfet |
| output stage | 0.64 / 0.84 | 0.15 | clock-to-qbar path |
| output inverter | 0.42 / 0.84 | 0.15 | isolates qbar; div2's is 0.84 / 1.68 for the clock gates of div45, and div45's retime output is 0.84 / 1.68 for a sharper edge into the PFD with half the timing mismatch |
| div2 input buffer, div45 tap buffer | 0.42 / 0.84, then 0.64 / 1.28 | 0.15 | light load on the ring's tap, sharp edges on four clock gates |
| pre32 input inverter | 0.64 / 1.28 | 0.15 | four clock gates at 2.4 GHz |
| div45 logic (inverters, AOI21, NAND2, select) | 0.42 / 0.84 | 0.15 | a whole clock period to settle, select half a tap period |
| pre32 stages 3 to 5 | as above | 0.3 | leakage at 125 C (see the note "pre32 losing count at low input frequency when hot") |

## Testbench

The testbench (deck bench dividers) drives each divider from a pulse source with 40 ps edges through two minimum kit inverters and 3 fF of tap wire, which gives 52 ps (tt) to 62 ps (ss) edges (20-80 %) at div2's clk pin. rst comes through two kit inverters from a ramp at 4.6 ns. Each block is loaded with its next stage as in the top level. div2's load is a real div45 and the 4 fF route between them, and the tap wire carries div45's tap buffer beside div2. fb is loaded by the gates that the PFD's fb input presents (3 um of nfet and 2.34 um of pfet gate), the PFD's own 1 fF of wire and the 10 fF route, and pre32's out by an nfet of 0.42 um and a pfet of 0.84 um (about 2 fF) as an estimate of a standard-cell flip-flop's clock pin. One transient of 58 ns with trap integration and an 8 ps maximum step (50 steps per 2.4 GHz cycle) holds five circuits: div2 and div45 at 1.3 GHz with nsel = 1, two div2 and div45 chains at 1.0 GHz (nsel = 1 on its own supply, nsel = 0), and pre32 at 2.4 GHz and at 1.0 GHz (on its own supply). Every figure comes from crossing times at vdd/2 found by meas, so a missing edge voids the run.

| figure | meaning |
|---|---|
| div2_ratio_1g3 | input periods per div2 output period at 1.3 GHz, over 20 output periods |
| div_ratio_n10, div_ratio_n8 | input periods per fb period at 1.0 GHz, over 3 and 4 fb periods |
| fb_delay_ps, fb_delay_n8_ps | counted rising clk edge (at div2's pin) to fb rising, steady state, nsel = 1 and nsel = 0 |
| fb_first_edges | input rising edges from rst release up to and including the one that the first fb edge follows |
| pre32_ratio_2g4, pre32_ratio_1g0 | input periods per pre32 output period, between steady output edges |
| div_power_mw | div2 and div45 at 1.0 GHz, N = 10, over three fb periods |
| pre32_power_mw | pre32 at 1.0 GHz over one output period |

fb_delay_ps is taken from the last input edge before the fb edge, because fb follows its counted edge by less than one input period. The meas lines also print their crossing times (for example ten_first, fb_third); those are intermediate values.

## Results

Schematic with junction areas and wire estimates, deck bench dividers, one run at each corner (`signoff sim signoff/ammolite.toml dividers --corner NAME --samples 0 -j 1`, cells of commit 6379b14). fb_delay_ps was 427.9, 550.5 and 344.3 ps when div45's retime flip-flop was clocked by div2's output.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | limit |
|---|---|---|---|---|
| div2_ratio_1g3 | 2 | 2 | 2 | 2 |
| div_ratio_n10 | 10 | 10 | 10 | 10 |
| div_ratio_n8 | 8.0000 | 8.0000 | 8.0000 | 8 |
| fb_delay_ps | 219.5 | 290.6 | 173.4 | fixed, short |
| fb_delay_n8_ps | 219.5 | 290.6 | 173.4 | fixed, short |
| fb_first_edges | 1 | 1 | 1 | fixed |
| pre32_ratio_2g4 | 32 | 32 | 32 | 32 |
| pre32_ratio_1g0 | 32 | 32 | 32 | 32 |
| div_power_mw | 0.170 | 0.158 | 0.184 | 0.5 at tt |
| pre32_power_mw | 0.083 | 0.077 | 0.089 | 0.5 at tt |
| CPU time of the run (s) | 49 | 39 | 42 | |

The ratios print to the precision of the meas interpolation on the 8 ps grid (8.0001 is a 0.4 ps error over 32 ns). fb_delay_ps is the same for N = 8 and N = 10 to within 0.1 ps, because both come through the same retime flip-flop. A rerun of the typical deck that wrote fb out showed fb with exactly 10, 8 and 10 input periods between its rising edges at 1.0 GHz with N = 10 and 8 and at 1.3 GHz with N = 10, and within 2 mV of ground while low. While high it stayed within 57 mV of the supply, the lowest point lying 150 to 200 ps after a rising edge. The input capacitances in the port table are the charge drawn by a 100 ps rising ramp at the clk pin at tt, divided by vdd.

The highest input frequency at which each divider still divides exactly was found in scratch runs with the bench's drivers and loads, in steps of 0.5 GHz (0.1 GHz near the limit at ss). pre32 fails by dividing by 48 (its first stage then divides by 3).

| corner | div2, exact up to | pre32, exact up to | pre32 fails at |
|---|---|---|---|
| tt_27c_1v80 | 5.0 GHz | 5.0 GHz | 5.5 GHz |
| ss_125c_1v71 | 3.5 GHz | 4.0 GHz | 4.1 GHz |
| ff_m40c_1v89 | 6.5 GHz | 6.5 GHz | 7.0 GHz |

Above these frequencies the driver's edges (two minimum inverters) also degrade, so the limits are those of divider and driver together.

The dynamic nodes set a lowest input frequency. At ff with 125 C, which has the highest leakage, div2 with div45 divides exactly down to 0.1 GHz at 1.89 V and down to 0.05 GHz at 1.71 V, and pre32 down to 0.1 GHz at both supplies (it fails at 0.05 GHz at 1.89 V). At ss_125c_1v71 both divide exactly at 0.05 GHz. The ring never runs below about 0.5 GHz, so the margin is at least a factor of five.

The crossings were run once with the same scratch decks: at ss, -40 C and 1.71 V, pre32 divides exactly at 2.4 and 3.0 GHz, div2 at 1.3 and 2.5 GHz, and div2 with div45 by 10 at 1.0 GHz; at ff, 125 C and 1.71 V, pre32 divides exactly at 2.4 GHz and div2 with div45 by 10 at 1.3 GHz.
