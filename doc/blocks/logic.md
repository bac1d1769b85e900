# Control logic (ammolite_ctrl)

The control logic brings the ring up from reset and watches it afterwards. It holds vctrl at its preset while the ring settles, searches the 64 bands for a band near N·fref by counting the prescaler output over windows of 512 reference cycles and keeps the nearer of that band and its neighbour over four windows, closes the tracking loop with injection off, and enables injection once the loop has acquired. Lock is declared by count, and in mission mode the same counter keeps comparing every window with the monitor thresholds. A watchdog clocked by the ring detects a lost reference and puts the analog side into its safe state. The logic is synthesisable SystemVerilog (rtl/) with two clocks, clk_ref and pre_clk, and contains no latch.

| file | module | contents |
|---|---|---|
| ammolite_ctrl.sv | ammolite_ctrl | top: resets, free-running window divider, count return, inj_en retiming |
| ring_counter.sv | ring_counter | pre_clk domain: window counter, held count, reference watchdog |
| ctrl_sequencer.sv | ctrl_sequencer | start-up sequence, band search, lock, monitor and alarm |
| ctrl_registers.sv | ctrl_registers | register file and band code |
| sync_bit.sv, reset_sync.sv | sync_bit, reset_sync | two-flop synchroniser, reset synchroniser |

## Ports

| port | direction | function |
|---|---|---|
| clk_ref | input | 100 MHz reference |
| pre_clk | input | ring / 32 from pre32, about 25 to 63 MHz |
| rst_n | input | external reset, asynchronous, active low |
| reg_addr[2:0], reg_wdata[15:0], reg_we | input | register port, sampled on the rising edge of clk_ref |
| reg_rdata[15:0] | output | read data, registered, valid one clk_ref cycle after reg_addr |
| band[5:0] | output | band code of the ring's capacitor banks (a higher code is slower) |
| inj_en | output | injection enable, changes on the falling edge of clk_ref |
| ftl_en | output | 1 closes the tracking loop |
| preset | output | 1 holds vctrl at vpreset |
| nsel | output | 1 selects N = 10, 0 selects N = 8 |
| div_rst | output | 1 holds div2 and div45 in reset |
| pre_rst | output | pre32's reset, the inverse of rst_n and nothing else |
| locked | output | lock declared |
| alarm | output | frequency alarm |
| ref_lost | output | no reference seen by the watchdog |

## Registers

| register | address | reset | access | fields |
|---|---|---|---|---|
| CTRL | 0 | 0x0002 | read, write | bit 0 start (write 1 to restart, reads 0), bit 1 nsel, bit 2 auto_recal, bit 3 manual_band |
| BAND | 1 | 32 | read, write | read: current band code. Write: the code that the next search starts from, or the code itself in manual mode |
| SEARCH_LO | 2 | 158 | read, write | lower search threshold, 10 bits |
| SEARCH_HI | 3 | 162 | read, write | upper search threshold, 10 bits |
| MON_LO | 4 | 158 | read, write | lower monitor threshold, 10 bits |
| MON_HI | 5 | 162 | read, write | upper monitor threshold, 10 bits |
| STATUS | 6 | 0 | read | bits 2:0 state, bit 3 locked, bit 4 fail, bit 5 alarm, bit 6 ref_lost |
| COUNT | 7 | 0 | read | last window count over 512 reference cycles, 0 for a window whose count never returned |

A window of 512 reference cycles (5.12 us) holds 16·N prescaler periods in lock, so 128 at 800 MHz and 160 at 1.0 GHz (1 GHz / 32 × 5.12 us = 160). A write that changes nsel loads both threshold pairs with 16·N ± 2 (126 and 130, or 158 and 162).

The sequence restarts on a write of start = 1, on a write that changes nsel or manual_band, on a write of any threshold, and on a write of BAND in manual mode. Such a restart loads the band code from the last value written to BAND. A restart after a reference loss or an alarm (with auto_recal) keeps the current code, so the search starts where the ring last ran. CTRL, BAND and the thresholds are cleared by rst_n only.

## Sequence

The sequence runs by itself after reset. Each state sets the analog controls, which are registered one clk_ref cycle after the state changes.

| state | code | preset | ftl_en | div_rst | inj_en | leaves when |
|---|---|---|---|---|---|---|
| PRESET | 0 | 1 | 0 | 1 | 0 | PRESET_CYCLES have passed (to SEARCH, or ACQUIRE in manual mode), or at once to FAIL when a threshold pair does not bracket 16·N |
| SEARCH | 1 | 1 | 0 | 1 | 0 | the search ends (to ACQUIRE) or fails |
| ACQUIRE | 2 | 0 | 1 | 0 | 0 | ACQUIRE_CYCLES have passed |
| INJECT | 3 | 0 | 1 | 0 | 1 | two windows in a row within MON_LO to MON_HI (to LOCKED), or 8 windows without (to FAIL) |
| LOCKED | 4 | 0 | 1 | 0 | 1 | two windows in a row outside MON_LO to MON_HI (to ALARM, or to PRESET with auto_recal) |
| ALARM | 5 | 0 | 1 | 0 | 1 | a restart |
| FAIL | 6 | 1 | 0 | 1 | 0 | a restart |

| constant | value | reason |
|---|---|---|
| PRESET_CYCLES | 12000 (120 us) | the filter within 0.1 % of vpreset from 0 V: 94 us at ss, 120 us with ss devices at -40 C (pfdcp bench) |
| ACQUIRE_CYCLES | 2000 (20 us) | acquisition of the tracking loop with injection off, bandwidth 0.3 to 0.8 MHz |
| lock timeout | 8 windows after injection is enabled | |
| coarse step | 4 codes while the count is more than 8 from 16·N | |
| LONG_WINDOWS | 4 windows (2048 reference cycles, 20.48 us), 64·N = 640 or 512 at N·fref | one count is 0.16 % at N = 10 and 0.2 % at N = 8 |

The preset time is one named constant in ctrl_sequencer.sv and follows the charge pump's preset time constant.

inj_en is taken from the sequencer through a flip-flop on the falling edge of clk_ref. The injection pulse follows the rising reference edge by about 0.2 to 0.6 ns, so inj_en never changes inside it and no runt pulse reaches the switch.

## Band search

The search runs in two stages. The short stage steps the band code on single windows until it has found a code near 16·N, and the long stage then compares that code with its neighbour over four windows each and keeps the nearer.

Each window count c is compared with the search thresholds and with the target 16·N. A count between SEARCH_LO and SEARCH_HI ends the short stage on the current code. Otherwise the code steps toward faster bands (lower codes) when c is below the window and toward slower bands when it is above. The step is 4 codes while c is more than 8 from 16·N and 1 code after that.

A coarse step that carries the count across 16·N is undone by single steps in the other direction. During this undo a count inside the window does not end the short stage. Only a reversal between adjacent codes does, or a count of exactly 16·N, and the short stage ends on whichever of the two adjacent codes reads nearer to 16·N. A reversal between adjacent single steps outside the undo ends it in the same way. This is the case where no band falls inside the ±2 count window, and the tracking loop's fine range takes up the rest.

The short stage alone does not find the nearest band. A band that reads inside the ±2 count window can lie 1.25 % from N·fref at N = 10 and 1.56 % at N = 8, and one count of quantization adds 0.63 % and 0.78 %. Wherever the step is under 2.5 % (3.1 % at N = 8), two adjacent bands can both read inside the window, and the short stage stops on whichever it meets first. Each such choice spends fine range that the ring's drift needs later. Every short stage that ends on a code, by whichever of the rules above, is followed by the long stage. It counts the code found over LONG_WINDOWS windows, whose counts the sequencer adds into a 12-bit long count (64·N at N·fref). A long count of exactly 64·N keeps the code, and so does an error toward code 0 or 63 when the code is already there. Otherwise the code steps by one toward the error (a long count above 64·N selects the next higher, slower code) and the neighbour is counted over LONG_WINDOWS windows in the same way. The search ends on the neighbour when its long count is nearer 64·N than the first one, and returns to the code found when it is not, a tie included.

Only one neighbour is compared. A band found inside the window can lie up to three counts from 16·N (1.88 % at N = 10, 2.34 % at N = 8), and the neighbour is the nearest band only where that error is under about one and a half steps, so for equal steps of at least 1.25 % at N = 10 and 1.56 % at N = 8. The drawn ring's fitted band table at ff_m40c_1v89, moved half a step faster in the model bench's sweep, has steps of 0.28 % (codes 35 to 36) and 0.82 % (34 to 35) beside 1.0 GHz, and there a search from code 63 stopped on code 37 (-1.76 %), moved to code 36 (-0.96 %) and ended there while code 34 lies at +0.13 % (doc/notes/logic-search-single-neighbour.md).

A band change reaches the ring four to five clk_ref cycles after the pre_clk domain has begun the next window, because the count must first return to the reference domain. That window therefore runs under the old code for about 1 % of its length, which moves its count by about 1 % of the step. The short stage accepts this. The long stage discards the window in which the step to the neighbour takes effect, and also the one after a reversal that returns to the previous code, so that each long count holds a single band. Every window keeps its 512 reference cycles, so the watchdog's limit and the monitor are unchanged, and COUNT reads each window's own count during the long stage as at any other time.

The long stage adds nine windows (46.1 us) to the search, and ten (51.2 us) where a reversal has first returned to the previous code. The model bench's latest lock from an end code is given in the results below.

The code saturates at 0 and 63, and the end code is measured like any other. If the count at code 0 is still below SEARCH_LO, or at code 63 still above SEARCH_HI, the search fails. It also fails when a window's count does not return within one more window, which means that the ring or the prescaler has stopped.

## Lock and frequency monitor

After ACQUIRE_CYCLES injection is enabled, and two windows in a row within MON_LO to MON_HI declare lock. From then on every window is compared with the monitor thresholds. Two windows in a row outside them raise alarm and drop locked, so a frequency fault is flagged within three windows of its start. A window whose count does not return within one more window counts as zero. With auto_recal the sequence restarts on the alarm, and alarm stays high until lock is declared again. Without it the logic stays in ALARM with the loop and injection as they were.

## Reference loss

The free-running window divider toggles window_toggle every 512 clk_ref cycles. It is reset by rst_n only, so it keeps running through a reference loss and its toggles restart the logic when the reference returns. In the pre_clk domain the watchdog counts pre_clk cycles since the last toggle and sets ref_lost when the count reaches its limit. With the tracking loop closed (ftl_en) the limit is one and a half times the last whole window, which flags a loss within two windows even with a ring that runs 25 % slow once vctrl leaves its range. While the band can still step, a window can hold far more cycles than the one before, so the limit is then 768 cycles, one and a half windows of a 100 MHz pre_clk.

ref_lost is an output and also clears the sequencer asynchronously through its reset synchroniser, which opens the loop, presets vctrl, turns injection off and drops locked at once, without a clk_ref edge. The next window toggle clears ref_lost, and the sequencer's reset is released on the second clk_ref edge after that. The sequence then restarts from PRESET with the kept band code and registers, and injection is enabled only after acquisition. pre32 keeps running through the loss, because pre_rst comes from rst_n alone.

## Clock domains and crossings

| signal | from | to | scheme |
|---|---|---|---|
| window_toggle | clk_ref | pre_clk | toggle through a two-flop synchroniser, edge detected in pre_clk |
| count_toggle | pre_clk | clk_ref | toggle through a two-flop synchroniser, edge detected in clk_ref |
| held_count[9:0] | pre_clk | clk_ref | held data, sampled on the detected count_toggle edge, stable for a whole window |
| ref_lost | pre_clk | clk_ref | asynchronous clear of the sequencer's reset synchroniser; a two-flop synchroniser for STATUS |
| ftl_en | clk_ref | pre_clk | two-flop synchroniser, selects the watchdog limit |
| rst_n | pin | clk_ref, pre_clk | asynchronous assertion, release through a reset synchroniser in each domain |

pre_clk is never sampled by clk_ref, because at up to 63 MHz against 100 MHz it would alias. held_count needs a maximum-delay constraint of one clk_ref period instead of a timing check between the clocks.

## Synthesis

Yosys (read_slang, synth -top ammolite_ctrl) maps the RTL to 218 flip-flops and 1328 generic gates with no latch. The pytest case tests/test_logic_rtl.py runs this synthesis and fails on a latch or an error, and Icarus reads the RTL with -Wall and no warning.

## Testbench

The logic bench (benches/logic/bench.py, bench logic) fits the model at the typical corner from the block netlists (ammolite/fits.py) and then runs each case as its own cocotb test on Icarus. The bench top (benches/logic/logic_bench_top.sv) holds the RTL and generates clk_ref on the model's grid, rising at whole multiples of 10 ns and held low while the reference is off. The harness (benches/logic/scenario.py) advances the model (ammolite/model.py) with the RTL's current controls and turns each pre_clk edge that the model returns into a 6 ns pulse. It runs the model up to 2 us ahead of the RTL. When a control changes inside that stretch, the model is taken back to a copy made at its start and run again up to the change, so it sees every control from the exact time at which the RTL changed it. ammolite/cosim.py runs one scenario in its own folder and returns the record of every pin change and window count together with its analysis (lock time, search end codes, alarms and the windows from a fault to the alarm). The model bench uses the same function.

Register writes are placed on falling edges of clk_ref. Every case starts with reset released at 100 ns and its writes from 200 ns, and its lock time counts from the release. A case that does not stop the reference also fails when ref_lost rises.

| case | scenario | passes when |
|---|---|---|
| end_code_n10_from_0, _from_63, end_code_n8_from_0, _from_63 | search from code 0 or 63 at N = 10 or 8 | lock within 400 us of reset, every locked window within 16·N ± 2, no fail or alarm |
| table_1g16_from_0 | 1/C table with the fastest band at 1.16 GHz (2.6:1 span), from code 0, at eight count phases (release moved by 7 ns steps) | every phase ends on code 6 and locks, and one phase takes the coarse step through code 8 |
| table_1g056_from_0, table_1g044_from_32 | fastest band at 1.056 GHz from code 0, and at 1.044 GHz from code 32 | the search ends on the code whose count is nearest 160, and the loop locks |
| nearer_n10_from_0, nearer_n10_from_63, nearer_n8_from_0, nearer_n8_from_63 | 1/C table (2.6:1 span) with 16·N 0.3 of a band step from the nearer of two adjacent codes, both inside 16·N ± 2 over a window: codes 29 (nearer) and 28 from code 0 and codes 30 and 31 from code 63 at N = 10, codes 28 and 27 from code 0 and codes 27 and 28 from code 63 at N = 8, each at eight count phases | every phase ends on the nearer code and locks, and in one phase at least the first count inside the window is on the farther code |
| no_band_too_slow_from_63 | fastest band at 0.9 GHz, from code 63 | fail, on code 0, loop and injection never enabled |
| no_band_too_fast_from_0 | bands from 2.4 to 1.3 GHz, from code 0 | fail, on code 63 |
| no_band_gap | codes 0 to 31 above 1.3 GHz, 32 to 63 below 0.75 GHz, from code 32 | ends in fail (lock timeout), never locks |
| mon_lo_above_mon_hi | MON_LO written to 170 | fail, loop never closed |
| search_window_above_16n | SEARCH_LO 161, SEARCH_HI 170 at N = 10 | fail |
| n8_with_n10_thresholds | N = 8 with SEARCH_LO 158 and SEARCH_HI 162 written | fail |
| reference_loss_n8 | N = 8, reference stopped 20 us after lock for 30 us | ref_lost rises and locked falls within two windows of the stop, inj_en 0, ftl_en 0 and preset 1 under ref_lost, N stays 8, relock with injection 20 us after the loop closes again |
| reference_loss_after_boundary | as above at N = 10, stopped just after a window starts | as above |
| reference_late_50us | reference off from reset, on at 50 us | ref_lost high before the reference starts, lock after it |
| prescaler_stopped_after_lock | pre_clk stopped 20 us after lock | alarm within three windows, locked falls |
| prescaler_never_started | pre_clk never runs | fail, raised in the search |
| divider_reset_in_search | search from code 63 | div_rst held high for the whole search, at least three non-zero counts, lock |
| n_written_after_lock | CTRL written to N = 8 10 us after lock | locked falls, relock with every locked window within 126 to 130 |
| monitor_plus_3pct, monitor_minus_3pct | ring forced to 1.03 or 0.97 GHz with the loop open, 10 us after lock | alarm within three windows of the fault and not before it |
| locked_1ms_no_alarm | 1 ms after lock | no alarm, lock held, every window within 158 to 162 |
| auto_recal_after_alarm | auto_recal set, ring forced to 1.03 GHz from 10 to 30 us after lock | alarm, restart, relock with alarm cleared |
| manual_band | manual_band with the code nearest 1.0 GHz written | no search, band held, lock |
| registers | reads of every register after reset, then writes of N, MON_HI and BAND | reset values, thresholds loaded for N = 8, BAND reads the current code after a write in search mode |
| inj_en_in_low_half | every inj_en change of every case | clk_ref low and within the second half of the reference period, apart from a clear by ref_lost |

The bench prints failures (every failed check), end_codes_locked (the two searches at N = 10 from codes 0 and 63 that reach lock) and no_band_failures (the three no-band cases that end in fail), and a line for each case. A case that cannot run makes the bench exit with an error.

The reset bench (benches/reset.sv, run by benches/reset.py, bench reset) applies rst_n with both clocks stopped, runs the clocks under reset, releases it between reference edges, resets again in the middle of a cycle and once more with the clocks stopped, and checks every output for x or z 523 times. It prints unknown_outputs, the number of output ports found unknown at any check, and exits with an error when Icarus is missing or the run does not finish.

The planted fault (tests/faults/search_direction.patch) makes the search step the wrong way: down on a count above the window and up on one below it, with the end codes swapped to match.

## Results

From `signoff sim signoff/ammolite.toml logic --out build/runs/logic_logic -j 1` on commit 933df13 (cells as in
commit fc694c5, the ring extracted by `make layout extracted`), bench logic at tt_27c_1v80, one thread, with
the model fitted at typical (219 s of CPU) and 462 s of CPU in all. The fit gave a preset settling time of
54.0 us at typical against the sequencer's 120 us. Lock times count from reset release and include the 120 us
preset wait.

| case | result |
|---|---|
| end_code_n10_from_0 | search ended on code 16, lock at 215.2 us |
| end_code_n10_from_63 | code 16, lock at 276.6 us |
| end_code_n8_from_0 | code 33, lock at 235.7 us |
| end_code_n8_from_63 | code 34, lock at 245.9 us |
| table_1g16_from_0 | code 6 at all eight phases, each through counts of about 186, 169, 155, 157 and 161 (the coarse step through code 8 and back), then long counts of 644 at code 6 and 630 at code 7 in every phase. Lock at 215.2 us at worst |
| table_1g056_from_0 | code 2, lock at 210.0 us |
| table_1g044_from_32 | code 2, lock at 245.9 us |
| nearer_n10_from_0 | code 29 at all eight phases, after the first count inside the window on code 28 (161 or 162), long counts 646 or 647 at code 28 and 637 or 638 at code 29. Lock at 230.5 us at worst |
| nearer_n10_from_63 | code 30 at all eight phases, after the first count inside the window on code 31 (158), long counts 634 at code 31 and 642 or 643 at code 30. Lock at 235.6 us at worst |
| nearer_n8_from_0 | code 28 at all eight phases, after the first count inside the window on code 27 (129), long counts 518 at code 27 and 510 at code 28. Lock at 240.8 us at worst |
| nearer_n8_from_63 | code 27 at all eight phases, after the first count inside the window on code 28 (127), long counts 506 or 507 at code 28 and 514 at code 27. Lock at 251.0 us at worst |
| no_band_too_slow_from_63, no_band_too_fast_from_0, no_band_gap | fail in all three (gap: search ended on code 32, then lock timeout) |
| mon_lo_above_mon_hi, search_window_above_16n, n8_with_n10_thresholds | fail, loop never closed |
| reference_loss_n8 | ref_lost 0.61 windows after the stop, relock on code 33 |
| reference_loss_after_boundary | ref_lost 1.56 windows after the stop, relock on code 16 |
| reference_late_50us | lock at 280.4 us |
| prescaler_stopped_after_lock | alarm 2.07 windows after the stop |
| prescaler_never_started | fail in the search |
| divider_reset_in_search | passed, lock at 276.6 us |
| n_written_after_lock | relock at N = 8 on code 33 |
| monitor_plus_3pct, monitor_minus_3pct | alarm 2.04 windows after the fault |
| locked_1ms_no_alarm | no alarm in 1 ms |
| auto_recal_after_alarm | alarm 2.04 windows after the fault, relock on code 16 |
| manual_band | lock at 148.6 us on code 16 |
| registers, inj_en_in_low_half | passed |

Every check passed: failures = 0, end_codes_locked = 2, no_band_failures = 3. The four nearer cases took 115 s
of CPU together and the 1 ms locked run 15 s. At N = 8 the searches from codes 0 and 63 end on codes 33 and 34,
whose long counts read 514 and 510, each 2 counts (0.4 %) from 512, so the two bands are equally near 800 MHz
within the resolution of a long count. The reset bench (`signoff sim signoff/ammolite.toml reset --out
build/runs/logic_reset -j 1`, same commit) printed unknown_outputs = 0.

The planted fault (tests/faults/search_direction.patch) is applied to a copy by signoff's fault check, which
runs the logic bench on it and requires the row logic_bench to fail. Applied by hand to a copy of commit ad5a5b6
and run with the same command, it gave failures = 158, end_codes_locked = 0 and no_band_failures = 3 in 567 s of
CPU.

The model bench runs the same RTL for lock time and the search sweep (doc/blocks/model.md). From `signoff sim
signoff/ammolite.toml model --corner CORNER --samples 0 -j 1` on commit ad5a5b6 (cells as in commit fc694c5), one
thread:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lock_time_us | 276.6 | 281.7 | 281.8 |
| latest lock | N = 10 from code 63 | N = 10 from code 63 | N = 8 from code 0 |
| end codes at N = 10, from codes 0 and 63 | 16, 16 | 4, 4 | 32, 32 |
| end codes at N = 8, from codes 0 and 63 | 33, 34 | 20, 20 | 57, 60 |
| search_sweep_worst_us (failures) | 276.6 (0) | 281.7 (0) | 245.9 (0) |
| search_sweep_band_error_pct | 1.83 | 0.76 | 0.96 |
| search_sweep_excess_pct | 0 | 0.013 | 0.83 |
| bench CPU (s) | 325 | 340 | 407 |

The band error at tt comes from the bank's 4.4 % step between codes 15 and 16, where code 16 is the nearest band.
The excess at ss is a tie within one long count (codes 4 and 5 at +0.75 and -0.76 %). The excess at ff, and the
N = 8 end codes 57 and 60 at ff where code 58 is the nearest, come from comparing one neighbour only
(doc/notes/logic-search-single-neighbour.md).
