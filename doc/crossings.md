# Crossings

The specification's rows are held at three named corners, where slow devices are hot and fast devices cold.
The ranges also allow the crossings of those pairs, and the passives can sit at the opposite end to the
transistors. Each block's shortest bench and the model bench were run once at four crossings, outside CI,
with `make crossings`, and the pfdcp and bias benches with `make pump-crossings`, which adds the linear loop
estimate of `scripts/pump_loop.py`. Both targets write their configuration to
`build/pump_crossings/crossings.toml`.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_m40c_1v71 | ss | 1.71 V | -40 C | high |
| ff_125c_1v71 | ff | 1.71 V | 125 C | low |
| ff_m40c_1v89_rc_high | ff | 1.89 V | -40 C | high |
| ss_125c_1v71_rc_low | ss | 1.71 V | 125 C | low |

Every figure below comes from runs of 2026-12-20 on the cells of commit 4888dcb, which commit 4a37747 leaves
unchanged. The block benches ran through `make crossings`. The ring bench, which joined the target afterwards,
and the model bench ran through `signoff sim` on the same configuration with the benches of commit 4a37747,
the model at ff_125c_1v71, ff_m40c_1v89_rc_high and ss_125c_1v71_rc_low with an earlier form of the band-law
repeat, which lengthened the window of a repeated run only where it had made too few edges, not where it had
not settled. The outbuf and pfdcp rows come from later runs of the same configuration: the output buffer on the cells of
commit 17130e2 with the bench's spine of commit 3994908 (`signoff sim`), and the pfdcp bench on the cells of commit
145a4bb (`make pump-crossings`). A row that holds at tt_27c_1v80 alone (injection_power, outbuf_power) is printed here for its
spread, and is no miss.

## Blocks

| figure | limit | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|---|
| bias: ibias_ring (uA) | | 13.76 | 29.66 | 13.64 | 31.08 |
| bias: ibias_cp (uA) | | 6.93 | 14.99 | 6.85 | 15.79 |
| bias: power (mW) | 0.15 | 0.074 | 0.133 | 0.083 | 0.140 |
| bias: starts on both ramps | 1 | 1 | 1 | 1 | 1 |
| dividers: every ratio and count | exact | met | met | met | met |
| outbuf: rise / fall (ps) | 100 | 86.5 / 69.5 | 61 / 61 | 61 / 53.5 | 72 / 73 |
| outbuf: duty (%) | 45 to 55 | 48.95 | 50.95 | 49.8 | 50.6 |
| outbuf: power (mW), typical only | 2.8 | 3.26 | 3.06 | 4.03 | 2.98 |
| ring: 800 MHz band overlap (%) | 3 | 3.49 | 9.17 | 7.80 | **-8.67** |
| ring: 1.0 GHz band overlap (%) | 3 | **2.67** | 8.00 | 6.63 | 5.96 |
| ring: fine range (%) | 8 | **6.41** | 10.03 | 10.19 | 8.05 |
| ring: fine gain (MHz/V) | 150 | 131 | 144 | 149.6 | 122 |
| ring: 800 MHz and 1.0 GHz with 0.3 C0 more (%) | 0 | 2.21, **-16.5** | 4.95, 4.91 | 3.35, 4.60 | 3.99, 3.35 |
| injpulse: width at N = 10 and 8 (T) | 0.25 to 0.35 | 0.308, 0.313 | 0.303, 0.296 | 0.272, 0.275 | 0.317, 0.315 |
| injpulse: power at N = 10 and 8 (uW), typical only | 200 | 154, 175 | 204, 225 | 214, 238 | 175, 196 |
| prc: beta at N = 10 | 0.3 to 0.5 | **0.274** | **0.534** | 0.456 | 0.370 |
| prc: beta at N = 8 | 0.3 to 0.5 | 0.306 | 0.449 | 0.420 | 0.362 |
| prc: least slope at N = 10 and 8 | 0.1 | 0.198, 0.217 | 0.395, 0.317 | 0.304, 0.167 | 0.308, 0.245 |
| pfdcp: reset width (ps) | 100 to 150 | 142.3 | 114.8 | 132.3 | 105.9 |
| pfdcp: charge gain (fC/ps) | | 0.0044 | 0.0090 | 0.0039 | 0.0170 |
| pfdcp: pump mismatch (%) | 3 | 1.41 | 1.49 | 1.61 | 2.60 |
| pfdcp: preset settling to 0.1 % (us) | | 119.7 | 56.3 | 83.8 | 57.8 |

## Misses

**The PFD's charge gain is 2.2 times the pump current at ss_125c_1v71 with low resistors and capacitors.**
The lag chain now cancels only the reset loop's gate delay, so the overlap is the delay resistor's stage and
stays within 100 to 150 ps at every crossing (see the note on the reset tracking). At the slow hot crossing
with low resistors the pulses are the shortest, and the net charge moves by 0.0170 fC per ps of offset against
1.16 to 1.30 times the pump current elsewhere. The linear loop estimate there is 1.41 MHz (N = 8, Kvco 180
MHz/V), over the 1.0 MHz limit. The short overlap leaves the sink current still changing when a short dn pulse
ends (doc/notes/pfdcp-crossing-pump-gain.md).

**The ring cannot reach 1.0 GHz at ss_m40c_1v71.** The constant-gm bias sets its current in inverse
proportion to mobility and to the square of its resistor, so it gives the ring 13.8 uA at ss_m40c_1v71 and
31.1 uA at ss_125c_1v71 with low resistors, against 19.9 to 20.9 uA at the named corners, where device speed
and current partly cancel. With the bias block at ss_m40c_1v71 and vctrl at its preset 0.838 V, the model's
band-law deck, rerun for 60 ns a band, read 796 MHz in band 0, 765 in band 1, 628 in band 8, 514 in band 16
and 249 in band 63. The ring bench feeds the ring an ideal 20 uA, so its figures at the crossings show the
devices' spread alone: 1.0 GHz fell in band 1 there, with 2.67 % overlap, 6.41 % fine range, and no band left
after 0.3 C0 more on every node. The prc and injpulse benches use the same ideal current. The ring's current
and its benches' bias belong to the ring's repair, and the row is ammolite-crossing-ring-bias.

**beta leaves 0.3 to 0.5 at N = 10.** It reads 0.274 at ss_m40c_1v71 and 0.534 at ff_125c_1v71, on the ideal
20 uA ring current, while the width holds between 0.272 and 0.317 of the period everywhere. The injection's
strength against the ring's stage current moves with process and temperature together, and its cause is not
separated yet. The row is ammolite-crossing-injection-slope.

**Two 800 MHz bands coincide at ss_125c_1v71 with low resistors and capacitors.** Codes 35 and 36 read
762.36 and 762.37 MHz at vctrl 0.5 V, so the chosen band 35 has no step to its slower neighbour and the
overlap reads -8.67 %. Bits 0 and 1 together weigh as much as bit 2 there, the cause of
band_800_overlap_mismatch, which lighter bit-0 and bit-1 cells are to mend with the ring's repair.

**The preset has no margin at ss_m40c_1v71.** vctrl settles to 0.1 % in 119.7 us there, against the 120 us
that the sequencer waits before the search.

The injpulse power at N = 8 (225 and 238 uW at the fast crossings, listed as ammolite-injpulse-power-n8) and
the output buffer's power (3.06 to 4.03 mW, over 2.8 mW at every crossing with the spine of commit 3994908)
are the remaining figures outside their limits.

## The drawn ring

After the ring was repaired and drawn, its bench ran once more at the four crossings on its extraction
(`make crossings CROSSING_BENCHES=ring` on 2026-12-21, cells and layout of commit 3e0c75f, ideal 20 uA at
ibias_ring as in CI). The figures at the named corners are in doc/blocks/ring.md.

| figure | limit | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|---|
| best band, 800 MHz / 1.0 GHz | | 15 / 0 | 56 / 32 | 34 / 17 | 34 / 14 |
| 800 MHz inside / overlap (%) | 0 / 3 | not reached | 2.62 / 8.15 | 2.72 / 18.2 | 2.07 / 4.33 |
| 1.0 GHz inside / overlap (%) | 0 / 3 | not reached | 4.15 / 5.09 | 2.23 / 17.7 | 1.60 / 4.02 |
| fine range (%) | 8 | not reached | 9.01 | 19.2 | **4.99** |
| fine gain (MHz/V) | 150 | not reached | 129 | **175** | 71.0 |
| 800 MHz and 1.0 GHz with 0.3 C0 more (%) | 0 | not reached | 2.52, 2.63 | 2.59, 1.81 | 1.74, **-9.11** |
| power (mW) | | | 4.03 | 4.86 | 3.40 |

At ss_m40c_1v71 band 0 runs at 1.003 GHz at the preset vctrl, so the 1.0 GHz target sits at the fast end of
the whole bank. The bench then stopped in its margin search, where no band oscillated fast enough for the
window with 0.3 C0 more on every node, and printed no figure. The bias block gives the ring 13.8 uA there in
place of the bench's 20 uA, so in the loop the drawn ring reaches neither target at that crossing
(ammolite-crossing-ring-bias). The fine range and gain follow the named corners: the split of the tuning
current no longer holds them on the re-centred ring (ring_fine_range and ring_fine_gain are open).

## Loop

The linear estimate over the pfdcp runs of `make pump-crossings` (cells of commit 145a4bb), with Kvco from 80
to 180 MHz/V at N = 8 and 10, gives:

| corner | -3 dB bandwidth, largest (MHz) | phase margin, least (deg) |
|---|---|---|
| tt_27c_1v80 | 0.547 | 64.6 |
| ss_125c_1v71 | 0.719 | 59.8 |
| ff_m40c_1v89 | 0.485 | 56.3 |
| ss_m40c_1v71 | 0.444 | 64.1 |
| ff_125c_1v71 | 0.751 | 65.4 |
| ff_m40c_1v89_rc_high | 0.429 | 63.1 |
| ss_125c_1v71_rc_low | **1.406** | 57.2 |

The model bench ran once at each crossing, with its band-law runs repeated where they had not settled (note
"Model: band-law runs too short or too coarse at the crossings"). At ff_m40c_1v89_rc_high it gives a phase
margin of 64.9 deg, a -3 dB bandwidth of 0.466 MHz (crossover 0.307 MHz), a lock time of 236 us, the monitor's
flag in 2.05 windows and no false flag, in 654 s of CPU. Its phase-response fit read beta 0.565 and delta t
-68.6 ps there, but that fit's ring runs on the prc bench's ideal 20 uA where the bias block gives 13.6 uA, so
neither figure describes the IP at this corner. At ss_m40c_1v71 the fit stopped with "band 0 does not reach
1000 MHz at any vctrl", which agrees with the band law above. At ff_125c_1v71 (N = 8) and at
ss_125c_1v71_rc_low (N = 10) the phase-response fit found too few ring edges between two pulses, because its
ring ran about 16 % slower on the ideal 20 uA than the band chosen on the bias block's current (1493 ps
periods where 1250 ps were expected at ff_125c_1v71). The row is ammolite-crossing-model.

## The rebuilt ring

`make crossings` ran once more on the rebuilt ring (commit e9f4b91, nice 19 beside its CI run) and was stopped
during the prc bench, so the prc, pfdcp and model benches have no figures at the crossings on the rebuilt ring.
The ring bench takes its current from the bias block, and at every crossing a band reaches each target and its
neighbours overlap:

| crossing | bands 800 MHz / 1.0 GHz | ibias_ring | fine range | gain about 0.9 V | 1.0 GHz with 0.3 C0 more | least code overlap | ring power |
|---|---|---|---|---|---|---|---|
| ss_m40c_1v71 | 15 / 2 | 22.3 uA | 8.16 % | 112 MHz/V | -17.5 % (missed) | 5.94 % | 3.09 mW |
| ff_125c_1v71 | 61 / 35 | 29.3 uA | 9.19 % | 117 MHz/V | 4.39 % | 6.87 % | 4.55 mW |
| ff_m40c_1v89_rc_high | 23 / 10 | 21.8 uA | 11.7 % | 157 MHz/V (missed) | -0.08 % (missed) | 8.91 % | 4.17 mW |
| ss_125c_1v71_rc_low | 49 / 25 | 30.5 uA | 5.63 % (missed) | 71.4 MHz/V | 0.68 % | 3.91 % | 3.98 mW |

The compensated ring current holds 21.8 to 30.5 uA over the crossings (13.8 to 31.1 uA on the previous bias), so
the bank reaches both targets everywhere. The passives crossings move the tuning: high resistors with ff devices
raise the gain about 0.9 V to 157 MHz/V, and low resistors with ss devices leave 5.6 % of fine range, because the
pair's degeneration and the beta multiplier's current both follow the resistor. The pulse width holds 0.28 to 0.31
of the period at three crossings (injpulse bench, injection power 148 to 198 uW); at ss_125c_1v71 with low R and
C the injpulse bench stopped because its chosen and end bands still moved after two rounds (the N = 8 high
end band, code 54). The bias block draws 0.160 and 0.168 mW at ff_125c_1v71 and ss_125c_1v71 with low
R and C. These misses are open rows in `signoff/pending`.
