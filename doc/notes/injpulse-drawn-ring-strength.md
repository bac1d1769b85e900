# Injection strength on the drawn ring

The prc bench at tt_27c_1v80 on the re-centred drawn ring (run lead_prc on the cells and layout of commit 3e0c75f, with the replica of the schematic before commit 1969bb5) read beta = 0.199 at N = 10 and 0.186 at N = 8, against 0.3 to 0.5 and against 0.435 and 0.375 on the schematic ring. The flat zone held (0.166 and 0.162 against at least 0.1).

The injection switch on ring1 (2 um) and the level of its gate pulse, which a copy of the ring's starving current sets, had not changed, while the drawn ring's node carries about four times the capacitance of the schematic's: C0 reads 241 fF at tt_27c_1v80 against 57 fF. The charge that the switch takes from the node in one pulse is therefore a quarter as large a part of the node's swing, and the phase that one pulse corrects falls with it.

## Fix

The injection switch and its two dummies are each three 2 um devices (l = 0.15 um, m = 3) on every ring node, in cells/ring.spice and in the stage cell of layout/ring.tcl alike, so that the three nodes keep equal capacitance. Each node's wiring rose from about 105.6 to 108.2 fF. The refd path's copy of the switch gate follows (m = 3).

## Attempts

1. Scratch runs with the switch and its two dummies arrayed (m = 2 and m = 3 of the 2 um device, in a copy of the schematic and of the merged extraction under build/scratch_inj and build/scratch_inj3, the pulse generator unchanged) gave at tt_27c_1v80:

| switch | beta, N = 10 | beta, N = 8 | least slope, N = 10 / N = 8 | prc run |
|---|---|---|---|---|
| 2 um (as built) | 0.199 | 0.186 | 0.166 / 0.162 | lead_prc |
| 2 x 2 um | 0.317 | 0.302 | 0.271 / 0.274 | inj_m2 |
| 3 x 2 um | 0.402 | 0.380 | 0.368 / 0.343 | inj_m3 |

2. Three 2 um devices drawn and extracted (commit bc76645, DRC clean and LVS matched, generator unchanged but for the copy of the switch gate), prc bench at every corner:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| beta, N = 10 / N = 8 | 0.421 / 0.375 | 0.398 / 0.433 | 0.351 / 0.312 |
| least slope, N = 10 / N = 8 | 0.388 / 0.339 | 0.367 / 0.398 | 0.291 / 0.234 |
| lateness (ps), N = 10 / N = 8 | 274.2 / 258.5 | 352.4 / 363.5 | 206.9 / 179.8 |
| run | inj_prc_a1_tt | inj_prc_a1_ss | inj_prc_a1_ff |

The slopes are within their window at every corner. The lateness of the operating point rose by 120 ps at tt and 144 ps at ss against the schematic ring, and the refd path, which stands for it, had to follow.

3. The quarter-scale generator of attempt 6 in doc/notes/injpulse-drawn-ring-power.md (scratch cells, runs inj_c1prc_C), whose pulse was 0.291 and 0.329 of the period at ss_125c_1v71 and, by the injpulse runs before it, about 0.31 at tt and ff:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| beta, N = 10 / N = 8 | 0.433 / 0.490 | 0.295 / 0.426 | 0.510 / 0.537 |
| least slope, N = 10 / N = 8 | 0.395 / 0.425 | 0.258 / 0.390 | 0.457 / 0.366 |
| lateness (ps), N = 10 / N = 8 | 276.9 / 287.0 | 329.7 / 362.0 | 235.9 / 238.2 |

With three switch devices beta rose with the width by about 2.4 per unit of the period at tt and ff and 3.4 at ss. The quarter replica gives nearly the same width at every corner, where the first replica made the slow corner widest, so ss at N = 10 fell below the window while ff rose above it.

4. The committed generator, attempt 7 of the power note (commit 54208e1, runs inj_prc_C), with the pulse 0.311 / 0.330, 0.304 / 0.336 and 0.306 / 0.320 of the period at N = 10 / N = 8 at tt, ss and ff:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| beta, N = 10 / N = 8 | 0.426 / 0.480 | 0.318 / 0.441 | 0.493 / 0.529 |
| least slope, N = 10 / N = 8 | 0.398 / 0.420 | 0.286 / 0.395 | 0.434 / 0.348 |
| lateness (ps), N = 10 / N = 8 | 276.3 / 285.2 | 335.2 / 365.3 | 231.8 / 233.9 |

Every slope is within its window but beta_n8 at ff_m40c_1v89 (0.529), and every flat zone is held. Not mended: a width that is narrower at ff than at ss, as the first generator's gate-delay remainder gave, would bring beta_n8 at ff and beta at ss both nearer the middle, and the level of the pulse, which now peaks at about 1.5 V, is a second handle that has not been tried.

With the drawn ring's tuning split of commit 8e83112 merged in (commit 5e3225b, where the doubled pfet diode lifts vbp, which the replica stages share), the same bench read beta 0.440 / 0.484 at tt_27c_1v80, 0.312 / 0.434 at ss_125c_1v71 and 0.500 / 0.528 at ff_m40c_1v89, least slope 0.386 / 0.419, 0.273 / 0.388 and 0.440 / 0.313 (runs m_prc_C, 473 to 485 s of CPU each). The injpulse bench read widths of 0.311 / 0.330, 0.297 / 0.329 and 0.305 / 0.318 of the period and 163.3 uW at tt_27c_1v80 and N = 10 (runs m_pulse_C).
