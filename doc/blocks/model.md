# Edge-by-edge model (model)

The model (ammolite/model.py) simulates the analog side of ammolite-clock in Python from one event to the next:
reference edges, injection pulses, refd and fb edges, the ends of the pump's pulses, counted ring edges that the
divider or the prescaler needs, and pre_clk edges. Between two events every state has a closed form, so the
model takes no fixed time step. Its parameters are fitted at each corner from short block runs through the
corner's own header and netlist (ammolite/fits.py), and the model bench (benches/model.py) uses them for the
linearised loop figures (ammolite/loopgain.py) and for runs of the RTL against the model under cocotb.

## Equations

The state is the ring's phase φ in cycles, vctrl (v, on C2) and the filter's zero node (z, on C1). Between events
the pump current i and the preset switch p (0 or 1) are constant:

    C2 dv/dt = i - (v - z)/R - p (v - vpreset)/Rp
    C1 dz/dt = (v - z)/R

With the preset open the total charge C1 z + C2 v rises at i, and v - z relaxes towards i τ/C2 with
τ = R C1 C2/(C1 + C2). With the preset closed the pair has two real negative eigenvalues. In both cases

    v(s) = c + d s + a0 exp(r0 s) + a1 exp(r1 s)

from the last event. The ring runs at f(v), the band's tuning law, so the phase gained over s is the integral of
f(v(s)), which is taken in closed form (see Tuning law). The time of a given phase is found by Newton's method on
that integral, bracketed, to 1e-10 of a cycle.

| event | what the model does |
|---|---|
| reference edge, at k/fref | with inj_en = 1 schedules the pulse after the pulse delay; schedules refd after the refd delay |
| injection pulse | lateness x = round(φ) - φ (periods, positive for a ring edge still to come); φ += PRC(x) |
| counted ring edge (φ an integer) | every N-th one schedules fb after the divider delay, every 32nd one pre_clk after the prescaler delay |
| refd, fb | tri-state PFD: the first edge starts a lone up (refd) or down (fb) pulse at the static current |
| second edge of a pair | offset = t(fb) - t(refd); the rest of the measured charge, Q(offset) - I·offset, flows over the reset overlap |

Beyond the measured offsets (±20 ps) the charge grows at the static currents. ftl_en = 0 steers every pulse
away from the filter. The pump delivers nothing towards a rail that vctrl has reached. An injection that pushes
φ across an integer makes that edge at the pulse, and an edge already counted is never counted again when an
injection delays the ring. After div_rst falls the divider counts from the first rising edge that follows a whole
low phase, and fb then comes every N edges. pre32 has its own reset, and its output first rises a fitted number
of counted edges after release. A forced frequency replaces f(v) and turns the injection off.

## Tuning law

The tuning table holds each band's free-running frequency at nine or more increasing vctrl points, which the fit
takes at 0.5 to 1.3 V, 0.1 V apart. Each band's law is a monotone piecewise cubic through its points (class Curve).
The slope at an inner point is the weighted harmonic mean of the steps on either side, the rule of Fritsch and
Butland that scipy's PchipInterpolator also uses, and the slope at an end point is that of the end step. With
these slopes no piece can overshoot its two points, so the law rises wherever the table rises. Outside the table,
where the model runs during preset and acquisition (0 V to vdd), each band continues as a straight line:

| vctrl | frequency |
|---|---|
| below the floor knot | 0.05 times the frequency at the first point |
| floor knot to the first point | line with the slope of the first step, falling to the floor at the floor knot |
| between the points | cubic pieces |
| above the last point | line with the slope of the last step |

The law is therefore positive and never falls anywhere. gain() is its derivative in Hz/V, and vctrl_for() inverts
it by regula falsi to 1e-13 V. Tuning refuses, with a ModelError that names the band and the vctrl, a table with
fewer than nine points, points that do not rise or lie outside the vctrl range, a band count other than 64, a
missing, non-finite or non-positive frequency, and a band whose frequency does not rise from one point to the
next.

On band 15 of the drawn ring at tt_27c_1v80 (tests/cases/ring_tuning_tt_band15.csv), the law built with any one
point left out finds that point within 0.35 %, and the law through every other point finds the rest within
0.27 %. A quadratic through 0.5, 0.9 and 1.3 V misses that band by up to 0.73 %, and a straight line by 2.9 %.

The phase over a span is the integral of f(v(s)). A ramp with one exponential, or two exponentials without a
ramp, turns back at most once, at a time that has a closed form, so vctrl is monotonic on either side of it. Each
monotonic part is split where vctrl crosses a knot, found by regula falsi to 1e-9 of the span. Within a piece
u = v - v0 and f = y + b1 u + b2 u² + b3 u³, and every power of u expands into terms s^m exp(r s) with m at most
2, whose integrals are closed forms (a series below |r s| = 0.1, where the closed forms cancel). The law is
continuous in value and slope at its points, so an error δ in a crossing time enters as δ³, and as δ² at the
floor knot. The integral is exact but for rounding, below 1e-12 of its value. The tests compare it with scipy's
quad at a relative tolerance of 1e-13 on trajectories that cross several knots, turn back, run under preset and
leave the table, and it agrees within 1e-11, which is the limit of quad there.

## Interface

| use | call |
|---|---|
| parameters | `Parameters.fit(environment)`, `Parameters.nominal()`, `Parameters.from_dict`, `to_dict`, `replace` |
| model | `Analog(parameters, seed=0, vctrl=0.0)`: seed draws the ring's start phase and the dividers' power-up states |
| run | `advance(until, controls)` returns the pre_clk rising edges in (time, until] |
| controls | `band` 0 to 63, `inj_en`, `ftl_en`, `preset`, `nsel` (1: N = 10), `div_rst`, `pre_rst` |
| scenario | `reference_on`, `prescaler_stopped`, `forced_frequency` (None: normal) |
| observables | `time`, `vctrl`, `frequency`, `locked_phase_error` (= `lateness`, s), `correction` (s), `offset` (PFD, s), `cycles_per_reference`, `references` |

`inverse_capacitance_table(fastest, slowest)` gives a synthetic 1/(a + b code) band table for the logic's
search cases.

## Parameters and fits

Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a change of any cell moves the fit.

| parameter | fitted from |
|---|---|
| filter_resistance, filter_c1, filter_c2 | AC run of the lpf cell, 1 Hz to 10 GHz, least squares on the log of Z(s) |
| vpreset, preset_resistance | vctrl from 0 V with preset = 1, bias block, cp and lpf, 60 µs; least squares on the model's own preset solution with the fitted R, C1, C2 |
| tuning_vctrl, tuning_hz | one ring with its bias block and div2, kit gates for the first stages of pre32 and outbuf, started by one injection pulse and read from 15 to 21 ns (doc/notes/model-ring-settling.md); codes 0, 1, 2, 4, 8, 16, 32, 63 at vpreset give the band law, then the band that this law puts nearest each target and two either side run at the nine vctrl points 0.5, 0.6, ... 1.3 V, all in one deck; measured bands enter the table as measured, the others as below |
| prc_n10, prc_n8, beta_n10, beta_n8 | the prc bench's own measurement and slope estimator, 30 pulses, in the band nearest each target |
| pulse_delay, refd_delay, divider_delay_n10, divider_delay_n8 | both nearest bands with bias block, injpulse on the ring's bias lines, div2 and div45 released after one reference pulse, the PFD on refd and fb |
| prescaler_delay, prescaler_first | two pre32 clocked at 1.0 and 1.25 GHz after one release |
| pump_offsets, pump_charges, pump_reset | PFD and pump fed by the bias block, vctrl held at 0.9 V, fb offset by -20 to +20 ps, one run at a 2 ps maximum step with no breakpoint grid (doc/notes/model-pump-breakpoints.md); charge integrated from the held source; up and dn overlap at zero offset |
| pump_source, pump_sink | operating point with up or dn held on, each pump with its own bias block |

The band law is period = a + Σ w_k bit_k(code), fitted by least squares to the eight law codes at vpreset. A band
that was not run over the fine range takes the shape of the measured band nearest to it in frequency at vpreset,
scaled to its own frequency there. Its own frequency is the one measured at vpreset for a law code and the band
law's for any other code. With m that measured band, f_m its law and F the band's own frequency, the band's
row at the table's points v_i is

    f(v_i) = f_m(v_i) · F / f_m(vpreset)

Ties go to the lower code. At tt_27c_1v80 the measured bands are 12 to 16 and 29 to 33, so band 0 takes the shape
of band 12 and band 63 that of band 33. The figure tuning_law_error_pct is the band law's worst error at vpreset,
over the law codes and the measured bands.

The agree bench runs at N = 10 alone and fits only what that needs: the bands around 1.0 GHz, the phase response
at N = 10 and the delays of that band. Its set holds the N = 10 values in place of those of N = 8, and its
sources say so. The model bench always fits both N.

The fit fails, and with it the model bench, on any ngspice error, a ring that does not oscillate or settle, a
ring faster than its time step allows, a missing edge, a pump run that ends before its last cycle, or a set
of values that does not form a model (Parameters checks every part when it is made).

## Linear loop

With g the slope of the pump's charge against offset (C per second of offset), Kvco in Hz/V and
Z(s) = (1 + s R C1)/(s (C1 + C2)(1 + s R C1 C2/(C1 + C2))), the loop from the PFD's offset to the divided edge is

    injection off:  G(s) = g Z(s) Kvco / (N s)
    injection on:   G(s) = g Z(s) Kvco (1 - β) / (N fref (exp(s/fref) - 1 + β))

The second form comes from the lateness recursion x[k+1] = (1 - β) x[k] + Kvco v[k]/(N fref²), in which the
PFD sees (1 - β) x. Far below the filter's zero it is an integrator, whose control-voltage time constant is
N fref β (C1 + C2)/(g Kvco (1 - β)). The phase margin is the least over every crossover, and the closed-loop
bandwidth is the highest frequency at which G/(1 + G) is within 3 dB of its low end.

The tuning gain changes several times over the fine range of the drawn ring, so the loop is read at every 0.1 V
step of it. phase_margin_deg and tracking_bw_mhz are the worst over these cases:

| quantity | cases |
|---|---|
| N | 10 and 8 |
| band | the band nearest N·fref at vpreset, and the bands either side |
| Kvco | the chord of each step, (f(v + 0.1 V) - f(v))/0.1 V, for v = 0.5, 0.6, ... 1.2 V |
| charge gain | the lowest and highest slope of the pump's measured segments within 10 ps of its balance |
| injection | off and on (the bandwidth with injection off only) |

phase_margin_lock_deg is the least margin in the band nearest each N·fref at its own lock vctrl, with Kvco the
law's derivative there, at both N, both charge gains and injection off and on. It is the row that the planted
filter fault moves (see Results).

## Model bench

`signoff sim signoff/ammolite.toml model --corner CORNER` fits the model, prints the fitted values and the loop
figures, then runs the RTL against the model through ammolite/cosim.py with the logic bench's own scenarios:

| figure | run |
|---|---|
| lock_time_us | lock from reset, searches from code 0 and from code 63, N = 10 and 8; the latest |
| monitor_flag_windows | after lock, the output forced 3 % above and below N·fref at both N with the loop open; windows from the fault to alarm, the most |
| monitor_false_flags | alarms in a millisecond of lock at N = 10 |
| search_sweep_worst_us, search_sweep_failures | lock from reset at N = 10, every band faster by 0, 1/4, 1/2 and 3/4 of the band step at 1.0 GHz, from codes 0 and 63, reset released 0 and 13 ns later; the latest lock and the runs that did not lock |
| search_sweep_band_error_pct, search_sweep_excess_pct | the same runs: the largest distance of the band each search ended on from 1.0 GHz at vpreset, and the largest amount by which it exceeds the distance of the band nearest 1.0 GHz in that table (0 when every search ended on the nearest band), both in percent |
| delta_t_ps, delta_t_ps_n8 | refd delay plus the pump's balance offset, less the pulse delay, the PRC's lock lateness and the divider delay |
| kvco_mhz_per_v, kvco_mhz_per_v_n8, lock_vctrl_v, lock_vctrl_v_n8 | the law's derivative at the vctrl where the band nearest N·fref runs at N·fref |
| phase_margin_deg, tracking_bw_mhz | the worst of the Linear loop cases |
| phase_margin_band, _vctrl_v, _ratio, _kvco_mhz_per_v, _crossover_mhz | the worst margin's band, the lower end of its step, its N, its chord gain and its crossover |
| tracking_bw_band, _vctrl_v, _ratio, _kvco_mhz_per_v, _crossover_mhz | the same for the widest bandwidth |
| crossover_mhz | the highest crossover with injection off |
| phase_margin_injection_deg | the least margin with injection on |
| phase_margin_lock_deg | the least margin at the lock vctrl |
| fit_cpu_s, cosim_cpu_s, cpu_s | CPU of the fits, of the runs of the RTL and of the whole bench, children included |

At tt_27c_1v80 the bench also prints the random jitter estimate (jitter_rms_ps, jitter_ring_ps,
jitter_injection_ps, jitter_outbuf_ps, jitter_loop_ps, ring_pn_1mhz_dbc and jitter_cpu_s), described in
doc/blocks/jitter.md.

## Results

Model bench, one run at each corner (`signoff sim signoff/ammolite.toml model --corner CORNER --samples 0 -j 1`)
on commit 7f7af0f, whose cells are those of commit fc694c5 with the drawn ring's extraction, one ngspice thread,
other runs sharing the processor. lock_time, monitor_detect and monitor_false_flags are met at every corner.
phase_margin and tracking_bandwidth are missed at ff_m40c_1v89 (doc/notes/loop-fine-range-margin.md).

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| phase_margin_deg | 51.4 | 59.1 | 39.6 |
| its N, band, step from (V), Kvco (MHz/V), crossover (MHz) | 10, 15, 0.5, 34.8, 0.062 | 10, 4, 0.5, 27.7, 0.065 | 10, 30, 0.5, 32.2, 0.053 |
| tracking_bw_mhz | 0.908 | 0.461 | 1.526 |
| its N, band, step from (V), Kvco (MHz/V), crossover (MHz) | 8, 31, 1.1, 298.3, 0.566 | 8, 18, 1.1, 100.9, 0.301 | 8, 49, 1.2, 637.8, 0.937 |
| crossover_mhz | 0.566 | 0.301 | 0.937 |
| phase_margin_injection_deg | 90.2 | 90.3 | 90.1 |
| phase_margin_lock_deg | 65.7 | 65.1 | 63.4 |
| lock_time_us | 210.1 | 225.4 | 215.2 |
| monitor_flag_windows | 2.05 | 2.05 | 2.05 |
| monitor_false_flags | 0 | 0 | 0 |
| search_sweep_worst_us (failures) | 210.1 (0) | 225.4 (0) | 199.8 (0) |
| bands nearest 1.0 GHz / 800 MHz at vpreset | 14 / 32 | 3 / 19 | 29 / 50 |
| bands measured over the fine range | 12 to 16, 29 to 33 | 1 to 5, 16 to 20 | 27 to 31, 49 to 53 |
| lock_vctrl_v, N = 10 / 8 | 0.864 / 1.003 | 0.707 / 0.882 | 0.970 / 0.935 |
| kvco_mhz_per_v at the lock vctrl, N = 10 / 8 | 90.7 / 169.1 | 43.7 / 55.1 | 149.4 / 105.9 |
| charge_gain_fc_per_ps | 0.0059 | 0.0074 | 0.0059 |
| beta, N = 10 / 8 | 0.430 / 0.487 | 0.311 / 0.449 | 0.502 / 0.534 |
| delta_t_ps, N = 10 / 8 | -17.5 / -22.2 | 37.5 / 8.5 | -40.7 / -42.1 |
| filter R (kohm), C1, C2 (pF) | 17.6, 202.4, 7.60 | 21.1, 227.4, 8.53 | 14.7, 178.8, 6.71 |
| vpreset (V), preset resistance (kohm) | 0.896, 26.4 | 0.848, 31.1 | 0.943, 22.5 |
| preset settling to 0.1 % (us) | 54.0 | 56.8 | 45.6 |
| tuning_law_error_pct | 0.85 | 1.84 | 0.53 |
| fit_cpu_s (of it, the 90 runs over the fine range) | 446 (205) | 457 (192) | 479 (244) |
| cosim_cpu_s | 113 | 111 | 91 |
| cpu_s | 559 | 568 | 569 |

The least margin comes from the bottom step of the fine range at every corner, and the widest bandwidth from a
step above 1.1 V at N = 8, because the drawn ring's gain rises four- to twenty-fivefold over the fine range. The
gain at the lock vctrl lies between these, and the margin there is at least 63°. At ss_125c_1v71 1.0 GHz is
reached at 0.707 V, on the flat part of band 3.

The same bench on commit fc694c5, the three-point law with ring runs read from 3 ns, took 220 s for the fits
and 100 s for the runs of the RTL at tt_27c_1v80 (run from a copy of that commit). The nine-point fits with their
15 ns of settling cost about 225 s more, most of it in the 90 ring runs over the fine range (2.3 s each), and the
runs of the RTL 113 s, 1.12 times as long.

The planted fault (tests/faults/lpf_quarter_resistor.patch) draws the filter resistor at a quarter of its
length. The model bench on a patched copy of commit 07fdfab at tt_27c_1v80 (same command) read R = 4.62 kohm,
phase_margin_deg 15.3 and phase_margin_lock_deg 24.3, so the fault fails both at the typical corner. With the
resistances that the fault check of the CI run of commit 2572715 read at the other corners (5.52 and 3.87 kohm)
in place of the fitted ones, ammolite.loopgain gives phase_margin_lock_deg of 23.7 and 22.1° on the parameters of
the ss and ff runs above, a calculation and not a run of the patched copy.

## Agreement with the transistor loop

The agree bench (`python3 benches/model.py --agree`, ammolite/agree.py) fits the model for N = 10 (see
Parameters and fits) and then takes the whole transistor loop of the same corner and the model through two
reference steps at N = 10. Both run in the band that the fit puts nearest 1.0 GHz at vpreset. Each cycle k of a model run is the
cycle k of the transistor run, so the two series are compared cycle by cycle.

| run | transistor loop | model |
|---|---|---|
| start | divider alignment, then the balance search of the corner bench (ammolite/balance.py) from the model's balance vctrl, to 0.05 fC a cycle | the vctrl at which the injection-locked model, vctrl held, puts the PFD at the pump's balance offset, searched within 100 mV of the model's free-running lock |
| injection on | at its balance, the reference 50 ps late from edge 12 on, 20 cycles after the step | at its balance, the same cycles |
| injection off | at the vctrl of free-running lock, estimated from the drift of the balance runs; inj_en falls midway through cycle 8, the reference steps 1 ns late on edge 12 | the same cycles, at the vctrl within 30 mV of its free-running lock at which its cycles 9 to 11 show the transistor run's slope |

The injection-off run lasts 1.15 times as many cycles after the step as the model, started at its own
free-running lock, takes to pass its vctrl peak and fall back by 2 % (20 to 100 cycles), and each loop's vctrl
must have passed its peak and fallen back by 2 % before the run ends. The three cycles before the step (cycles 9 to 11) are the settled cycles. With injection off they
show the drift that the start leaves, and the model is matched on their slope because the transistor's drift
reading under injection lock is about 3 ps a cycle off (doc/notes/agree-open-start.md).

The phase of a cycle is the offset of one counted out_div edge from its reference edge. In the transistor run
this is the first out_div edge after the injection pulse of cycle 8 ends, and every tenth edge after it, so the
edge is found by its number and the 1 ns step, one whole output period, is seen. The edge after the pulse is
taken because the edge that rises during the pulse shows only part of the correction
(doc/notes/agree-pulled-edge.md). In the model it is the edge that the divider counts, after the injection's
phase jump. vctrl is sampled midway through each cycle, where no pump pulse is on. Each response is its values
after the step less the mean of the settled cycles, which must agree within 5 % of the response's peak, and is
taken as a percentage of its own peak (its largest magnitude, with its sign). A part is the largest difference
of the two percentages over the cycles after the step:

| figure | part |
|---|---|
| injection_on_error_pct | phase, injection on, 20 cycles |
| injection_off_vctrl_error_pct | vctrl, injection off |
| injection_off_phase_error_pct | phase, injection off |
| phase_step_error_pct | the largest of the three, held to the specification's 20 % (row model_agreement) |

A response twice as large reads 0 %, one of the opposite sign 200 %. The bench fails on any fit, simulation or
measurement that fails, on a settled cycle that does not count ten output cycles, on an injection-on cycle
after the step that does not, and on a vctrl that has not passed its peak. It leaves agree.json in its run
folder with the fitted parameters and every series, which no bench reads.

### Agreement results

Agree bench, one run at each corner (`signoff sim signoff/ammolite.toml agree --corner CORNER --samples 0 -j 1`)
on commit 07fdfab, whose cells are those of commit fc694c5 with the drawn ring's extraction, one ngspice thread,
other runs sharing the processor. Every corner meets the 20 % row. The plots below come from the tt and ss runs'
agree.json, drawn by `scripts/plot_agree.py`.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| phase_step_error_pct | 3.92 | 4.89 | 6.36 |
| injection_on_error_pct | 3.92 | 4.89 | 6.36 |
| injection_off_vctrl_error_pct | 2.79 | 0.99 | 2.38 |
| injection_off_phase_error_pct | 3.38 | 1.23 | 1.25 |
| band | 14 | 3 | 29 |
| balance vctrl, transistor / model (V) | 0.86677 / 0.87656 | 0.67191 / 0.67191 | 0.97629 / 0.99359 |
| balance_runs, residual (fC a cycle) | 3, +0.003 | 1, +0.002 | 2, +0.022 |
| first cycle after the 50 ps step, transistor / model (ps) | -28.9 / -27.4 | -36.1 / -35.4 | -25.5 / -20.7 |
| injection-off start vctrl, transistor / model (V) | 0.86687 / 0.86357 | 0.71929 / 0.70818 | 0.97119 / 0.97007 |
| settled slope before the 1 ns step (ps a cycle) | +0.74 | -0.24 | +0.28 |
| cycles after the 1 ns step | 60 | 88 | 45 |
| vctrl peak, transistor / model (mV at cycle) | -7.53 at 40 / -7.40 at 37 | -10.28 at 57 / -10.35 at 58 | -6.19 at 29 / -6.23 at 28 |
| phase at the last cycle, transistor / model (ps) | -667.2 / -633.3 | -681.5 / -693.9 | -667.2 / -655.7 |
| fit_cpu_s | 261 | 262 | 285 |
| transistor runs, CPU (s) | 7, 893 | 5, 904 | 6, 768 |
| cpu_s | 1155 | 1167 | 1054 |

The balance search starts at the model's balance on the nine-point law and ends in one to three runs. The
transistor loop's free-running lock lies 2, 12 and 1 mV above the model's lock_vctrl_v (0.864, 0.707 and 0.970 V
at tt, ss and ff). The balances differ more at ff_m40c_1v89 (17 mV), where the model's injection-locked balance lies 23 mV above its free-running lock
and the transistor loop's 5 mV: the model's delta t (-40.7 ps) or phase-response slope at that corner is the
likely cause, which was not pursued because the bench reached its balance in two runs.

With injection on, the worst part at every corner is the pull-in after the 50 ps step. The model removes the
error faster than the transistor loop at tt and ff and more slowly at ss, by at most 6.4 % of the peak (ff, one
cycle after the step), and the transistor loop's error settles 1 to 2.5 % of the peak above zero, where the
model's returns to zero. The cause was not found.

The fit for N = 10 alone costs 261 to 285 s against 446 to 479 s for the model bench's fit of both N, which saves
about 560 s over the three corners. The bench still exceeds its budget of about 15 minutes a corner: two runs
for the divider alignment, one to three balance runs, the 32-cycle injection-on run and the injection-off run
of 45 to 88 cycles cost 768 to 904 s.

![agreement at tt](../figures/agree_tt.png)

![agreement at ss](../figures/agree_ss.png)
