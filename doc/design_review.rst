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
     - The settle bench prints beta (from the decay of a 100 ps reference step) and delta t from the same
       run as the spur; the prc bench gives the slope of the phase response at each corner. The skewed-refd
       repeats (+10 and +20 ps) belong to the corner and model benches, which are not built yet.
   * - R2
     - A 4-code step from code 0 at ss stopped on code 8, 3.6 % slow, and from code 63 a wrapping counter
       never set fail.
     - blocks lock time and the logic rows
     - Coarse steps undone by single steps, saturating counter, fail on an end code still out of window,
       on thresholds that do not bracket 16 N and on a lock timeout.
     - cocotb cases with a 1/C band table and a model sweep; the logic is not built yet.
   * - R3
     - A 100 ns transistor run keeps the model's fit error as its start error, so the spur read from it is
       the fit's, and the old stop rule (error below 5 ps) could never be met.
     - blocks the spur, lock and sign rows
     - Each loop run finds its own balance point on transistors first, and the settle run stops on a change
       of less than 0.5 ps per cycle over 20 cycles.
     - The settle bench: its balance search on the transistor loop (net pump charge per cycle from the up and
       down widths and the pump's own currents) and its stop rule, with the start residual and the residual
       at the end of the run printed. The corner-run repeat from the model's vctrl plus and minus 10 mV
       waits for the corner bench.
   * - R4
     - A 0.8 MHz crossover gives 1.2 MHz at -3 dB, and 1.5 to 2.5 MHz where the loop gain doubles.
     - violates a stated limit
     - Crossover about 0.3 MHz, the bandwidth taken as the closed-loop -3 dB figure over corners, N and band.
     - The model bench's tracking_bandwidth figure; not built yet.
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
     - Pulse width selected by nsel and checked at the widest case.
     - The injpulse and prc benches at every corner and both N (rows injection_width and injection_slope).
       The fixed-delay pulse misses both at ss and ff, and the rows are open.
   * - R7
     - Loss of the reference left locked high and the loop running to a rail.
     - wrong status in the field
     - ref_lost from a pre_clk watchdog resets the reference domain.
     - cocotb case with a stopped reference; the logic is not built yet.
   * - R8
     - A full 64-band sweep, a ring-rate behavioural settle and the logic at the 1 GHz step overrun CI.
     - CI past its aim
     - Bisection around each target, behavioural settle at the reference rate, logic power in its own run.
     - Each deck's CPU time is recorded in the README from its own run.

A second reading of the plan found five more cases. Each holds for the plan as written. None was simulated
for this table, and each part that it concerns is listed in ``signoff/pending`` until it is built.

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
     - A ring bench that keeps the band found at -40 C and checks range and spur at 125 C. Not built yet.
   * - S2
     - A stopped ring or prescaler returns no count, so the reference domain never sees a bad window: alarm
       stays 0 and locked stays 1 with no output, and a ring that never starts leaves the search waiting.
     - wrong status in the field
     - A reference-domain timeout treats a count not returned within one more window as zero, raising the
       alarm in mission mode and fail during the search.
     - cocotb case that stops pre_clk after lock and one that never starts it. The logic is not built yet.
   * - S3
     - ref_lost resets the registers, so a 30 us reference loss at N = 8 restarts at the reset value N = 10
       and locks at 1.0 GHz with no alarm.
     - wrong status in the field
     - ref_lost resets only the sequencer and the loop and injection controls. CTRL, the thresholds and the
       band code are cleared by the external reset alone.
     - cocotb reference-loss case at N = 8. The logic is not built yet.
   * - S4
     - ref_lost holds the window counter in reset, so the toggle that would clear it never comes, and a
       reference that starts 50 us after the supply never starts the IP.
     - IP never starts
     - A free-running reference divider outside the ref_lost reset clears the watchdog after several toggles,
       and the reference-domain reset is released synchronously to clk_ref.
     - cocotb case with the reference starting 50 us late. The logic is not built yet.
   * - S5
     - With injection on, a 20-cycle comparison of a 50 ps step sees the tracking loop only as about 2 % of
       the step, so a model with no charge pump at all passes the 20 % agreement row.
     - the model row proves too little
     - Add an injection-off run with a 1 ns step, comparing vctrl and output phase each as a percentage of its
       own peak, and report the worst.
     - The agree bench. Not built yet.
