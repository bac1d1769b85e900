Design review
=============

The plan was reviewed against the requirements before design work, by reviewers who had no part in it, and
fixed. The table keeps each finding with its failing case, its severity, the fix and the test or run that
covers it. A finding whose covering part is not built yet names that part and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The divider counts the pulled edge, so the PFD balances at (1 - beta) x = delta t and the standing
       correction is beta delta t / (1 - beta). With beta = 0.7 and delta t = 25 ps it is 58 ps, -24.7 dBc.
     - blocks the spur rows
     - beta held within 0.3 to 0.5, abs(delta t) within 15 ps, trimmed refd delay as the fallback.
     - The settle and corner benches print beta and delta t from the same run as the spur, at every corner
       and at N = 8; the prc bench gives the slope of the phase response at each corner. ``make
       corner-skew`` repeats the corner run with refd skewed late on a copy of the cells (doc/blocks/loop.md).
   * - R2
     - A 4-code step from code 0 at ss stopped on code 8, 3.6 % slow, and from code 63 a wrapping counter
       never set fail.
     - blocks lock time and the logic rows
     - Coarse steps undone by single steps, saturating counter, fail on an end code still out of window,
       on thresholds that do not bracket 16 N and on a lock timeout.
     - The logic bench's cases with 1/C band tables (the 1.16 GHz table from code 0 must end on code 6, a
       ring too slow from code 63 must fail, MON_LO above MON_HI must fail) and the model bench's sweep over
       band placement, end code and count phase at every corner.
   * - R3
     - A 100 ns transistor run keeps the model's fit error as its start error, so the spur read from it is
       the fit's, and the old stop rule (error below 5 ps) could never be met.
     - blocks the spur, lock and sign rows
     - Each loop run finds its own balance point on transistors first, and the settle run stops on a change
       of less than 0.5 ps per cycle over 20 cycles.
     - The settle and corner benches: the balance search on the transistor loop (net charge read from the
       filter) and the stop rule, with the start and end residuals printed. ``make corner-start`` repeats
       the corner run from the start vctrl plus and minus 10 mV (doc/blocks/loop.md).
   * - R4
     - A 0.8 MHz crossover gives 1.2 MHz at -3 dB, and 1.5 to 2.5 MHz where the loop gain doubles.
     - violates a stated limit
     - Crossover about 0.3 MHz, the bandwidth taken as the closed-loop -3 dB figure over corners, N and band.
     - The model bench's tracking_bandwidth and phase_margin rows at every corner, worst over N, band and
       injection state, with the crossover printed.
   * - R5
     - With a 0.6 extraction slow-down on a 0.8 estimate the fastest band at ss falls to 0.86 GHz.
     - blocks the band rows at ss and ff
     - Node capacitance dominated by MIM and device capacitance, schematic span 0.70 to 1.20 GHz, fine range
       at least 8 %, bank re-centred after extraction.
     - The ring bench at every corner, with its margin run at an extra 0.3 C0 on every node (rows
       band_800_extraction_margin and band_1000_extraction_margin). The extracted ring is not drawn yet.
   * - R6
     - A fixed-delay pulse is 0.48 T at ss, so beta rises and the spur grows as beta / (1 - beta).
     - degrades margin
     - Pulse width taken from replica ring stages (L3 below).
     - The injpulse and prc benches at every corner and both N (rows injection_width, injection_slope and
       their N = 8 twins).
   * - R7
     - Loss of the reference left locked high and the loop running to a rail.
     - wrong status in the field
     - ref_lost from a pre_clk watchdog resets the reference domain.
     - The logic bench's reference-loss cases at N = 8 (locked falls, ref_lost rises within two windows,
       relock with injection only after acquisition).
   * - R8
     - A full 64-band sweep, a ring-rate behavioural settle and the logic at the 1 GHz step overrun CI.
     - CI past its aim
     - Bisection around each target, behavioural settle at the reference rate, logic power in its own run.
     - Each deck's CPU time is recorded in the README from its own run.

A second reading of the plan found five more cases. Each holds for the plan as written. None was simulated
for this table. S1 belongs to the ring's repair and its row is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - The band is chosen once. A search that accepts a band 2.3 % off leaves 1.7 % of the 8 % fine range for
       drift, and a ring that slows 3 % on warming from -40 C runs the tracking loop out of range while
       injection holds the count at 160, at a spur near -18 dBc and with no alarm.
     - wrong status in the field
     - Budget temperature and supply drift in the fine range (a compensated ring bias or a wider range), and
       raise the alarm when vctrl leaves its range.
     - The drift bench (benches/drift.py) replays the search at each of -40 and 125 C with 1.71 and 1.89 V
       and reads the band's range at the three other conditions, at both N (row ring_drift_s1 and three
       more). The rows are open (doc/notes/ring-drift-s1.md).
   * - S2
     - A stopped ring or prescaler returns no count, so the reference domain never sees a bad window: alarm
       stays 0 and locked stays 1 with no output, and a ring that never starts leaves the search waiting.
     - wrong status in the field
     - A reference-domain timeout treats a count not returned within one more window as zero, raising the
       alarm in mission mode and fail during the search.
     - The logic bench's cases that stop pre_clk after lock and that never start it.
   * - S3
     - ref_lost resets the registers, so a 30 us reference loss at N = 8 restarts at the reset value N = 10
       and locks at 1.0 GHz with no alarm.
     - wrong status in the field
     - ref_lost resets only the sequencer and the loop and injection controls. CTRL, the thresholds and the
       band code are cleared by the external reset alone.
     - The logic bench's reference-loss case at N = 8, which must relock at N = 8.
   * - S4
     - ref_lost holds the window counter in reset, so the toggle that would clear it never comes, and a
       reference that starts 50 us after the supply never starts the IP.
     - IP never starts
     - A free-running reference divider outside the ref_lost reset clears the watchdog after several toggles,
       and the reference-domain reset is released synchronously to clk_ref.
     - The logic bench's case with the reference starting 50 us after the supply.
   * - S5
     - With injection on, a 20-cycle comparison of a 50 ps step sees the tracking loop only as about 2 % of
       the step, so a model with no charge pump at all passes the 20 % agreement row.
     - the model row proves too little
     - Add an injection-off run with a 1 ns step, comparing vctrl and output phase each as a percentage of its
       own peak, and report the worst.
     - The agree bench: a 1 ns step with injection off beside the 50 ps step with it on, on transistors and
       in the model at every corner.

Review of the first transistor loop
-----------------------------------

The loop that first locked at typical was read as a designer would read it: its cells, its loop deck and
balance search, the block benches' figures at the three corners, and one balance deck rerun with a current
probe into the filter. Each finding below has its repair and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - L1
     - The balance search read the pump charge as up and down widths times the pump's DC currents. A probe
       into the filter read +0.21 to +0.23 fC a cycle where the widths read +0.17 fC (tt, vctrl 0.8452 V),
       four times the search's stop tolerance.
     - misplaces the balance point of every loop run
     - The net charge is read from the filter, C1 times the change of the zero node plus C2 times the change
       of vctrl over each cycle, with C1 and C2 from the lpf cell at the corner. Tolerance 0.02 fC a cycle.
     - The corner and settle benches print both readings (start_residual_fc and
       start_residual_widths_fc).
   * - L2
     - The net pump charge grew by 0.017, 0.029 and 0.015 fC per ps of offset at tt, ss and ff, 1.5 to 3
       times Icp, which put the closed-loop bandwidth at 1.1 to 1.44 MHz and the margin at 50 deg at ss.
     - violates tracking_bandwidth
     - The PFD's outputs end straight from the reset line, so the width difference follows the offset. The
       pump is a cascoded 5 uA pump, and the filter is 17.6 kohm, 202 pF and 7.6 pF.
     - The pfdcp bench's charge curve at every corner, the model bench's tracking_bandwidth and
       phase_margin rows, and ``make pump-crossings`` over Kvco 80 to 180 MHz/V.
   * - L3
     - The fixed-delay pulse was 0.195 of the period at ff and 0.36 at ss, for beta 0.31 to 0.72.
     - blocks the spur rows at ss
     - The pulse ends through replica ring stages on the ring's bias lines, loaded by a copy of the bank that
       follows the band code.
     - The injpulse and prc benches at every corner and both N; tests/test_replica.py compares the replica
       with the ring device for device.
   * - L4
     - refd was an inverter chain standing for a path of TSPC flip-flops, and ff and N = 8 were never
       measured.
     - degrades the spur margin
     - refd passes copies of the counted path: the pulse gate and driver, the ring tap, div2's input buffer
       and two TSPC flip-flops with their loads.
     - The corner bench prints delta t and beta at every corner, at N = 8 at tt and in every mismatch sample.
   * - L5
     - pre32 shared div_rst, so a search with the divider held in reset counted zero, and ref_lost stopped
       the watchdog's own clock.
     - IP never starts after a reference loss
     - pre32 has its own reset (pre_rst), which follows the external reset alone.
     - The logic bench's cases with the divider held in reset during the search and with the reference lost.
   * - L6
     - The filter preset through about 71 kohm into 105 pF, so a search after a 5 us wait read its first
       windows 1.5 to 3 % slow.
     - can pick a neighbouring band
     - The preset divider is halved, and the sequencer holds the preset for 120 us, the settling time to
       0.1 % with ss devices at -40 C.
     - The pfdcp bench's preset_settle_us at every corner; the model's lock time includes the preset.
   * - L7
     - The pump's offset under mismatch was estimated at sigma 3.9 ps against a 5 ps budget, no bench ran the
       pump with mismatch, and arrayed devices lacked mult=.
     - degrades the spur under mismatch
     - mult= on every arrayed device, long mirror units, and the project's row cp_offset_mismatch with 8
       samples.
     - The pfdcp bench with 8 mismatch samples. The row is not met (see signoff/pending).
   * - L8
     - N = 8 had never been closed on transistors.
     - an untested mode
     - The corner bench also runs N = 8 at tt.
     - Rows lock_n8_typical, correction_sign_n8_typical and spur_n8_typical.
   * - L9
     - inj_en changed 0.2 to 0.6 ns after the reference edge, inside the injection pulse.
     - runt pulses
     - inj_en is registered on the falling edge of clk_ref.
     - The logic bench checks that inj_en changes only in the low half of clk_ref.
   * - L10
     - Benches loaded fb and refd with 2.6 fF where the PFD gate and wire are 20 to 25 fF.
     - misread delays
     - Every block bench loads its block with its next stage, as in the top level.
     - The injpulse, prc and dividers benches.
   * - L11
     - The free-running run asked for 8 edges in 15 ns, so band 63 at ss (418 MHz) read as a stopped ring
       and the settle bench stopped at ss.
     - a bench that cannot run at ss
     - Runs last long enough for 0.3 GHz, and a stopped ring is told from a slow one by its edges.
     - The corner bench at ss; tests/test_balance_ring.py.
   * - L12
     - Every deck with the ring and its bias fell back to a transient operating point at ff, about 11
       minutes of CPU per deck.
     - corner runs past their budget
     - The cause is div45 with a static clock, whose dynamic nodes are held by leakage alone at -40 C. The
       free-running decks hold the dividers in reset, as the IP does during the search. The ring bench's
       dividers start in reset and run from 1 ns, after a mismatch sample at tt met the same fallback.
     - The corner bench at ff; ``make ff-operating-point`` repeats the diagnosis; the ring bench's 8
       mismatch samples.

Review of the plan for the remaining work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - P1
     - Drawing the ring removes its cnode_extra parameter and its subcircuits from the netlist, which breaks
       the ring bench, the band-bit fault and any replica that instantiates ring_stage.
     - benches stop working once the ring is drawn
     - The replica's stage and bank are injpulse's own copies, compared device for device with the ring's.
       The ring's nodes as labelled ports and the fault in the layout script come with the layout.
     - tests/test_replica.py. The layout part is listed in signoff/pending.
   * - P2
     - The ring's repair and its extraction move Kvco, the node capacitance and the replica's tracking after
       the loop was sized, so rows met before can fail.
     - rows met now may fail later
     - The loop is sized for Kvco from 80 to 180 MHz/V, and every row is closed again on the extracted ring.
     - ``make pump-crossings`` (linear loop over that span); the extracted ring's runs are listed in
       signoff/pending.
   * - P3
     - A balance search at about 4 s a reference cycle, repeated in the corner and agree benches, would
       exceed an hour of CI on 8 cores.
     - CI past its aim
     - Newton steps on the filter charge, then regula falsi once the balance is bracketed; the benches are
       given minutes from their measured time.
     - The CPU time of each bench in README.md.
   * - P4
     - The crossings of the specification's ranges (ss devices cold, ff devices hot at low supply, passives
       against transistors) were in no plan.
     - faults outside the named corners go unseen
     - Each block's shortest bench and the model's loop figures run once at the crossings, outside CI.
     - ``make crossings`` and ``make pump-crossings``, recorded in doc/crossings.md. The misses there (the
       PFD's reset at ss hot with low resistors, the ring's current at ss cold, beta, the model's fits)
       are listed in signoff/pending.
   * - P5
     - An N = 8 corner run printing corner.cycles_per_ref = 8 would fail lock_corners (exactly 10).
     - a false failure
     - N = 8 figures carry names of their own.
     - The corner bench's _n8 figures and their rows.

Review of the drawn ring in the loop
------------------------------------

The loop with the drawn ring was read as a designer would: the ring and pulse generator netlists, the
extraction, the layout script, the model's fits and loop figures, the RTL and the logs of a whole CI run. The
numbers come from that run's decks, from a sweep of every band code on the extraction at tt and ss, from the
third-order loop gain with the model's own fitted filter and pump, and from a testbench of the RTL with band
tables of its own. Findings marked as built in the ring's rebuild are listed in ``signoff/pending`` until
then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - X1
     - phase_margin and tracking_bandwidth were met on a straight line. The model's quadratic law turned into
       a least-squares line where it was not monotonic (174, 74 and 279 MHz/V at every vctrl), while the
       drawn ring's gain runs from 33 to 775 MHz/V over the fine range at ff. With the ff filter, 775 MHz/V
       gives 1.48 MHz at -3 dB and 33 MHz/V a margin of 43.5 degrees.
     - violates two stated limits, unseen
     - The tuning law is a monotone piecewise cubic through nine measured points (0.5 to 1.3 V) in every
       measured band, integrated exactly piece by piece. Margin and bandwidth are read at the gain of every
       0.1 V step, in the chosen band and its neighbours, at both N, with injection on and off. The ring's
       tuning branch itself is rebuilt with the ring (X3).
     - tests/test_tuning.py (the drawn ring's knee at tt reproduced at left-out points within 0.5 %, a line
       or quadratic through three points missing it, the phase integral against quadrature, refused
       tables); the model bench prints both rows with the band, step, N and crossover of the worst case at
       every corner. Both rows are open at ff_m40c_1v89 and listed in ``signoff/pending``.
   * - X2
     - model_agreement had no value. The line put 1.0 GHz 0.17 to 0.2 V below the curve, so the agree bench's
       balance search started far from the transistor loop's and ran out of runs.
     - blocks the agreement row
     - The law of X1, and the agree bench started from the model's balance on it. The fits also read each
       ring after 15 ns instead of 3 ns, because the bias had not settled and the early window read
       0.3 to 0.5 % fast (doc/notes/model-ring-settling.md).
     - The agree bench at every corner, with its balance runs printed.
   * - X3
     - The pfet starving device carries twice the nfet line's current, so the rising edge is not starved and
       d ln f / d ln I spreads from 0.30 (ss) to 0.67 (ff). The tuning knee comes from xtunep, whose drain
       sits at vbp and leaves xtune without its degeneration above about 1.0 V.
     - spreads the gain over corners and the fine range
     - Both edges starved, inverters strong enough that the starving devices set the delay, and a tuning
       branch linear over 0.5 to 1.3 V. Not built yet: the ring's rebuild.
     - The ring bench's gain of every 0.1 V step and d ln f / d ln I; the model rows of X1.
   * - X4
     - Each bit's plate carries its own stray capacitance, so the bank weighs 0.25 : 0.54 : 1 : 2.4 : 5.3 :
       10.6 at tt. Steps of 4.45 % (codes 15 to 16) and 3.6 % (31 to 32) against about 1 % elsewhere; at ss
       codes 15 and 16 overlap by 2.53 %, and at ff two steps are not monotonic. The band rows read only the
       targets' neighbours.
     - hides a broken band plan
     - Every bit built from identical unit cells with their own switch, keeper and wiring, the fractional
       LSBs to the same rule, the bank re-centred. Not built yet: the ring's rebuild.
     - The ring bench sweeping every code at every corner, as the project's own row.
   * - X5
     - The pulse generator's replica node carries 6 fF of wire against about 27 fF for a quarter of the drawn
       node, with keepers and tap at full size, so the width tracks the period by 0.7 to 0.9.
     - degrades the injection rows at the band ends
     - A true quarter node, the width read at the end bands of each corner. Not built yet: the ring's rebuild.
     - The injpulse and prc rows at every corner, both N and the end bands.
   * - X6
     - The spur rests on one mismatch draw: delta t spreads with a sigma of about 17 ps over the typical
       samples (12.3 ps from the pump) and ss carries +38.3 ps, so some parts would exceed -30 dBc.
     - a yield loss in the spur row
     - fb and refd retimed by the same flip-flop type, the pump offset within 5 ps, and a mismatch run of the
       corner bench at ss. Not built yet: the ring's rebuild.
     - The corner bench's delta t and spur, and a make target at ss with five samples.
   * - X7
     - The band search stopped on the first band inside the window, up to about 2 % from N fref at N = 8
       while a neighbour was nearer.
     - spends the fine range that drift needs
     - After the first count inside the window the band and its neighbour toward the error are each counted
       over four windows, and the nearer is kept. With the drawn ring's uneven steps at ff one neighbour is
       not always enough (0.83 % beyond the nearest band in the model's sweep), which the bank of X4 removes.
     - The logic bench's four cases with the target between two bands inside the window, both N and both end
       codes, at eight count phases; the model bench's search_sweep_band_error_pct and
       search_sweep_excess_pct at every corner.
   * - X8
     - The ring draws 4.10 mW against 3.0 mW: the divided LSB cells put 46 fF on each node in every code, a
       67 um riser is a dead stub, and the bias lines draw 0.48 mW to settle.
     - over the power budget
     - A clustered floorplan, the LSB cells of X4, bias lines settled by decoupling. Not built yet: the ring's
       rebuild.
     - The ring bench's power; power_typical.
   * - X9
     - CI took 91 and 112 minutes before the power, jitter and flow benches existed. The agree bench repeated
       the model's whole fits, the corner bench's final run repeated the last balance run's cycles.
     - CI past its limit on two cores
     - CPU budgets by run count, the run that meets the balance tolerance gives the figures, the agree bench
       fits N = 10 alone, and the filter-resistor fault is aimed at a row held at typical.
     - .ci/run prints its wall and CPU time; README.md holds the budget table with each run's measured CPU.
       The loop runs' 5 ps time points, which they lacked before, outweigh the cuts: the CI run of commit
       5538441 took 22,280 s, listed in ``signoff/pending``.
   * - X10
     - Band searched at -40 C and 1.89 V, loop run at 125 C and 1.71 V: the dump follower's pair left
       saturation above 1.0 V, and the spur read -20.7 dBc.
     - spur misses
     - Low-threshold follower loads.
     - The pumprange bench; the corner bench's warm case.
   * - X11
     - Temperature or supply moved the held band out of the fine range. One diagonal pair alone held.
     - lock lost
     - Supply sinks on the nfet line. The falling share carries the ring current.
     - Drift bench: twelve pairs. Corner bench: worst tt case.

Review of the plan's changes for the drawn ring
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - Y1
     - A fine range of 8 % with every 0.1 V step at most 150 MHz/V needs the gain held within 1.33 : 1 over
       corners, bands and samples, and a pfet tuning pair cannot conduct at ff with vpreset at vdd/2.
     - a limit that no branch meets
     - The per-step limit is the loop's window (about 60 to 400 MHz/V); ring_fine_gain stays at 150 MHz/V
       about 0.9 V; a fixed 0.9 V preset and a tail that is a fixed fraction of the ring current. Not built
       yet: the ring's rebuild.
     - The model rows of X1 and the ring bench's gain of every step.
   * - Y2
     - The plan's own budgets counted by run summed to about 20,000 s of CPU against 14,000 s.
     - CI past its limit on two cores
     - A budget table by run count, the filter fault aimed at a row held at typical, a price on every sweep.
     - README.md's CPU table against the CPU that .ci/run prints.
   * - Y3
     - A lone 2 um x 4 um unit with 10 fF of stray leaves 6.5 fF when off, so fifteen such units would put 97
       fF on each node in every code.
     - costs power and range
     - At most about 2 fF of stray a unit plate, switch and keeper at the plate, the two least significant
       bits as divided cells. Not built yet: the ring's rebuild.
     - The ring bench's node capacitance of every code.
   * - Y4
     - Comparing a 512-cycle count with a 2048-cycle count of the neighbour keeps the wrong band in some count
       phases.
     - spends the fine range
     - Both the band and its neighbour are counted over the long window; a long count of exactly 64 N keeps
       the band.
     - The logic bench's nearer-band cases at eight count phases each.

Review of the rebuilt ring control
----------------------------------

Before the ring's current control and bank were rebuilt, the proposed circuit (both edges starved, a
degenerated low-threshold nfet pair against vpreset with its tail from the bias block, a ring current that
falls with temperature beside the beta multiplier's, and a bank of unit cells) was reviewed once more, against
the specification and the plan alone. The reviewer ran DC sweeps of the tuning pair, its tail, the line diodes
and sixty-fold starving copies at the named corners and at the slow cold crossing, and did not simulate a ring.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - Z1
     - A tail of a quarter of the ring current gives 20 % of fine range even on a straight branch, 251 MHz/V on
       average, and 364 and 423 MHz/V about 0.9 V at tt and ff; with 30 kohm of degeneration the first step at
       ff is 3.2 MHz/V. A straight branch needs the tail within 0.093 to 0.143 of the ring current for 8 % and
       at most 150 MHz/V.
     - blocks ring_fine_gain and the step window
     - The pair does not finish steering over 0.5 to 1.3 V: 170 kohm between its sources and a tail of one
       unit of the beta multiplier's own current, whose share of the ring current rises at the slow hot corner
       where the ring follows its current least.
     - The ring bench's gain of every 0.1 V step in both target bands, fine range and gain about 0.9 V at every
       corner; ``make crossings``.
   * - Z2
     - At ss_125c_1v71 and vctrl 0.5 V the tail node sits at 0.069 V against a saturation voltage of 0.18 V, so
       the tail delivers 2.55 of 5 uA and the tuning current stops at 3.58 uA.
     - blocks the fine range at ss
     - Two tail sinks of half the tail, one at each source, in weak inversion (saturation voltage under
       0.09 V), with the degeneration resistor between the sources and not in series with the sinks.
     - As Z1, at both ends of the range.
   * - Z3
     - A tuning drain at vbp has 0.15 V too little headroom at vctrl 1.3 V at ss devices, -40 C and 1.71 V,
       so the top steps read 92 and 28 MHz/V.
     - blocks the step window at the crossing
     - The vctrl side's drain goes to vdd, and the preset side's current is taken off the ring current through
       a pfet diode and copy (8/1 um) into the diode at ibias_ring.
     - The ring bench and ``make crossings`` at ss_m40c_1v71.
   * - Z4
     - A 0.3 um pfet copy at mid-rail carries 2 to 10 % less than the nfet line, so the edges are not equal.
     - low
     - vbp is set by its own pfet diode, fed from the nfet line through a 1 : 1 nfet copy, and every line
       device is 0.35 um long.
     - The ring bench's d ln f / d ln I at every corner.
