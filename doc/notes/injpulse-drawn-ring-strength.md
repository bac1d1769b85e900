# Injection strength on the drawn ring

The prc bench at tt_27c_1v80 on the re-centred drawn ring (run lead_prc on the cells and layout of commit 3e0c75f, with the replica of the schematic before commit 1969bb5) read beta = 0.199 at N = 10 and 0.186 at N = 8, against 0.3 to 0.5 and against 0.435 and 0.375 on the schematic ring. The flat zone held (0.166 and 0.162 against at least 0.1).

The injection switch on ring1 (2 um) and the level of its gate pulse, which a copy of the ring's starving current sets, are unchanged, while the drawn ring's node carries about four times the capacitance of the schematic's: C0 reads 241 fF at tt_27c_1v80 against 57 fF. The charge that the switch takes from the node in one pulse is therefore a quarter as large a part of the node's swing, and the phase that one pulse corrects falls with it.

A scratch run with the switch and its two dummies arrayed (m = 2 and m = 3 of the 2 um device, in a copy of the schematic and of the merged extraction under build/scratch_inj and build/scratch_inj3, the pulse generator unchanged) gave at tt_27c_1v80:

| switch | beta, N = 10 | beta, N = 8 | least slope, N = 10 / N = 8 | prc run |
|---|---|---|---|---|
| 2 um (as built) | 0.199 | 0.186 | 0.166 / 0.162 | lead_prc |
| 2 x 2 um | 0.317 | 0.302 | 0.271 / 0.274 | inj_m2 |
| 3 x 2 um | 0.402 | 0.380 | 0.368 / 0.343 | inj_m3 |

Not built yet. Three 2 um fingers for the switch and each dummy, drawn in the stage cell and written in the schematic together, restore beta to the middle of its window at typical; the other corners, the pulse driver's load (the copy of the switch's gate in the refd path) and the injection power are to be checked with it. injection_slope and injection_slope_n8 are open until then.
