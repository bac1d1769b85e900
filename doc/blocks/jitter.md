# Random jitter estimate (jitter)

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of
ammolite-clock is an estimate from simulated sensitivities and device noise, never the jitter of a noiseless
transient. The model bench (benches/model.py) calls ammolite/jitter.py at tt_27c_1v80 alone, after its fits,
and prints model.jitter_rms_ps with each source's share. The ring is the extracted ring at the operating point
that the fits find for 1.0 GHz at N = 10 (the band nearest 1.0 GHz at vpreset, and the vctrl where that band's
tuning law reads 1.0 GHz), with its bias block and its taps' loads as in the fits' ring runs.

## Ring sensitivity

One transient holds two copies of the ring. One copy is kicked by triangular current pulses of 4 fC and 20 ps
(KICK_CHARGE, KICK_WIDTH), 16 phases on each of ring1, ring2 and ring3, one kick every 5 periods after 15 ns of
settling, then 4 kicks of 8 fC on ring1 for linearity. The other copy runs without kicks, and every edge of
the kicked copy is read against the same edge of the quiet one. The ring's bias still settles for tens of
nanoseconds after the start, which drifts the period by more than a kick moves it, so the quiet copy is needed
(doc/notes/jitter-ring-bias-settling.md). After a kick the lateness settles as a + b exp(-t/τ), because the kick
also moves the bias lines, and a is read from all six edge series of the segment with one τ for the run. A
segment's edges run from 1.25 periods after its kick to 0.1 period before the next kick's centroid, because
the next pulse already moves an edge that it overlaps (doc/notes/jitter-kick-edge-overlap.md). The
sensitivity h(φ) of a node is the final shift per unit charge (s/C) against the phase of the kick after the
quiet copy's rising ring1 edge.

## Device noise

The quiet copy's node voltages at 12 phases of one cycle are the bias points of .noise runs, each with the three
ring nodes held by voltage sources and the current noise of each source read through a CCVS. Two sets are run.
In the first the bias lines vbp and vbn are held too, so only each node's own devices remain, and their noise is
independent between nodes. Each spectrum is fitted as W + A/f. In the second the bias lines are free, and the
difference between the sets is the noise that the bias lines carry to all three nodes at once. That noise is
taken as one current noise into ibias_ring. An AC run at each phase gives the signed current g(φ) that a unit
current into ibias_ring drives into each held node, and the source's density is the nodes' common density over
the sum of g². The default sparse solver is used (KLU breaks .noise). A kit res_high_po alone is checked in
.noise against 4kT/R at 10 MHz.

## Phase noise and the locked ring

The ring's timing drifts at the rate

    S(f) = Σ_k mean(h_k² W_k) + Σ_k mean(h_k √A_k)² / f + (Σ_k mean(h_k g_k))² S_bias(f)

(one-sided, s²/s² per Hz, means over the cycle), after Hajimiri and Lee (A General Theory of Phase Noise in
Electrical Oscillators, sections III and IV) with the noise modulated over the cycle. The free-running ring's
L(f) is (2π f0)² S(f) / (2 (2π f)²). The drift over each reference period, w[n], is folded into 0 to fref/2
from every alias band, and the injection holds e[n+1] = (1 - β) e[n] + w[n], with β the slope of the fitted
phase response at the operating point. The tracking loop with injection on corrects every drift by 1/(1 + G),
with G from ammolite/loopgain.py.

## Other sources

Each gate on the injection pulse's start edge (reference buffer, start inverters, NAND, driver onto inj) and
on the output buffer's rising spine edge is read at its own edge: its input held at the level it has just
switched to, its output held at mid-supply. The held output's current is the drive I, its admittance at 100 MHz
the node capacitance C, and its current noise W + A/f. The noise charge gathered over t = C (vdd/2)/I moves the
crossing by q/I, which gives W t/(2 I²) of variance per edge and A t²/I² of flicker. The injection path's timing
reaches the output through β/(1 - (1 - β) z⁻¹) at fref, the output buffer's directly at the carrier. The loop
filter's own .noise at vctrl and the pump's current noise with up and dn both on, weighted by the reset
overlap's share of the reference period, give the vctrl noise, which Kvco turns into drift. The reference is
taken as noiseless. The divider's noise reaches the output only through the tracking loop, whose gain with
injection on is at most 0.055 in the band (at 10 kHz, linearised with the fitted values at tt_27c_1v80), so it
is not simulated. The taps inside the extracted ring are not
included.

Every source is integrated from 10 kHz to 50 MHz.

## Results

Model bench at tt_27c_1v80 in the CI run of commit 4f0ef2c (2026-12-24, the ring with its supply sinks, the drawn
ring's extraction), one ngspice thread a run, other runs sharing the processor. The figure below is from the same
run (`make figures-jitter RUN=build/signoff/ammolite`). jitter_typical and its stretch row are missed.

| source | model figure | estimate (ps rms) | architecture budget (ps rms) |
|---|---|---|---|
| ring, high-passed by injection | jitter_ring_ps | 43.91 | 3.0 |
| injection path | jitter_injection_ps | 0.058 | 1.0 |
| output buffer | jitter_outbuf_ps | 0.034 | 0.8 |
| tracking loop (pump, filter) | jitter_loop_ps | 0.083 | 0.6 (with the divider) |
| total, root sum of squares | jitter_rms_ps | 43.91 | 3.4 (limit 8, stretch 6) |

| reading | value |
|---|---|
| band, lock vctrl, β | 17, 0.8849 V, 0.360 |
| free-running L(1 MHz), ring_pn_1mhz_dbc | -65.4 dBc/Hz (architecture: at most -88) |
| the same from the ring's own devices alone | -96.1 dBc/Hz |
| timing-rate noise of the own devices, white and flicker | 8.59e-17 /Hz, 4.06e-10 |
| kicked period, largest shift of a 4 fC kick, τ and residual of the tail fit | 999.36 ps, 2.65 ps, 2.0 periods, 0.3 fs |
| 8 fC kicks against twice the 4 fC curve, in parts of its peak | -0.072, 0.038, 0.020, -0.058 |
| worst departure of a node's own noise from W + A/f, 10 kHz to 1 GHz | 0.48 of its density |
| res_high_po noise against 4kT/R | 1.000 |
| jitter_cpu_s (of it, the kicked transient) | 345 s (325 s) |
| cpu_s of the whole bench (fits, jitter, runs of the RTL) | 955 s (535, 345, 73) |

The bias lines' common noise sets the ring's figure (doc/notes/jitter-bias-noise.md).

![phase noise by source](../figures/phase_noise.png)

## Check with seeded noise

`make jitter-check` (scripts/jitter_check.py, outside CI) kicks the ring and runs its .noise sets as the bench
does, then runs two transients of the free-running extracted ring for 2500 cycles at 5 ps steps with white
current noise from seeded trrandom sources (gaussian, a new value every 10 ps, rndseed 11 and 12). In the first
each ring node gets a source sized from its own devices' white noise averaged over the cycle. In the second one
source drives ibias_ring, sized from the bias lines' common density between 100 kHz and 1 MHz. The variance of
the sum of k periods, after a quadratic trend is taken from the edge times, is compared with (S/2) k T, S being
the same sensitivities' timing-rate density for those stationary sources. A row passes within 30 % of the
predicted variance.

The script also steps the current into ibias_ring by plus and minus 0.5 uA in two runs of 60 ns and reads
the frequency after 40 ns, against -f0 Σ mean(h g) from the frozen transfer.

The check ran on an earlier drawn ring and was not repeated on the present one. Run of commit 366c761 on the
header and netlist of run jitter_try2, band 14 at 0.86447 V, at tt_27c_1v80, each
noisy transient about 25 minutes of CPU. A run of commit 9670e9e on those of run jitter_try1 gave the same rows
to the last digit. The three nodes read alike to within 1 %, so ring1 stands for them. The current step read
-25.29 MHz/uA against -28.39 MHz/uA predicted.

| k (periods) | 1 | 2 | 4 | 8 | 16 | 32 |
|---|---|---|---|---|---|---|
| own devices, measured (ps) | 0.168 | 0.242 | 0.343 | 0.473 | 0.666 | 0.889 |
| own devices, predicted (ps) | 0.170 | 0.240 | 0.340 | 0.481 | 0.680 | 0.962 |
| variance ratio | 0.97 | 1.01 | 1.02 | 0.97 | 0.96 | 0.86 |
| bias input, measured (ps) | 5.32 | 10.28 | 18.96 | 32.60 | 50.69 | 71.36 |
| bias input, predicted (ps) | 15.21 | 21.51 | 30.42 | 43.02 | 60.84 | 86.04 |
| variance ratio | 0.12 (miss) | 0.23 (miss) | 0.39 (miss) | 0.57 (miss) | 0.69 (miss) | 0.69 (miss) |

The nodes' own white noise agrees within 4 % up to 16 periods, where the statistics of 2500 cycles allow
about 11 %, which checks the kicked sensitivity's scale and the white term. The flicker term is not in the
check, because trrandom is white. The bias input misses at every k. Below 8 periods the miss is expected,
because the bias lines do not pass the white source's content above some tens of megahertz to the stages,
while the prediction takes the DC transfer at every frequency. The bias lines' real noise lies below a few
megahertz. From 16 periods the ratio stays at 0.69, and the current step reads 0.89 of its prediction, so the
frozen transfer overstates the ring's sensitivity to ibias_ring by 11 to 17 % in amplitude, with the right
sign. In the estimate the common source's density is found by dividing the nodes' common current noise by the
same transfer squared, so a uniform error of the transfer cancels there, but whether it is uniform was not
checked. Even a common part 30 % lower in variance would leave the ring near 21 ps.

18 of 36 rows miss, all of them on the bias input.

## Limits of the estimate

The bias points freeze the ring at one instant, so the nodes' internal states (the stage's starving nodes) sit
at their DC values for the held node voltages, not at their transient values. Treating all the bias lines'
noise as a current into ibias_ring is exact for the bias block and the diode at ibias_ring, and approximate for
the ring's own mirrors on vbn and vbp. The gate stages' estimate takes the drive as constant over the half swing.
