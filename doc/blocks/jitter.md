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
also moves the bias lines, and a is read from all six edge series of the segment with one τ for the run. The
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
injection on is below 0.06 in the band, so it is not simulated. The taps inside the extracted ring are not
included.

Every source is integrated from 10 kHz to 50 MHz.

## Results

Model bench at tt_27c_1v80 (`signoff sim signoff/ammolite.toml model --corner tt_27c_1v80 --samples 0 -j 1`),
RESULTS_RUN. The figure below is from the same run (`make figures-jitter RUN=...`).

RESULTS_TABLE

![phase noise by source](../figures/phase_noise.png)

## Check with seeded noise

CHECK_TEXT

## Limits of the estimate

The bias points freeze the ring at one instant, so the nodes' internal states (the stage's starving nodes) sit
at their DC values for the held node voltages, not at their transient values. Treating all the bias lines'
noise as a current into ibias_ring is exact for the bias block and the diode at ibias_ring, and approximate for
the ring's own mirrors on vbn and vbp. The gate stages' estimate takes the drive as constant over the half swing.
