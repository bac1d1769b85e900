# Injection strength on the drawn ring

The prc bench at tt_27c_1v80 on the re-centred drawn ring (run lead_prc on the cells and layout of commit 3e0c75f, with the replica of the schematic before commit 1969bb5) read beta = 0.199 at N = 10 and 0.186 at N = 8, against 0.3 to 0.5 and against 0.435 and 0.375 on the schematic ring. The flat zone held (0.166 and 0.162 against at least 0.1).

The injection switch on ring1 (2 um) and the level of its gate pulse, which a copy of the ring's starving current sets, are unchanged, while the drawn ring's node carries about four times the capacitance of the schematic's: C0 reads 241 fF at tt_27c_1v80 against 57 fF. The charge that the switch takes from the node in one pulse is therefore a quarter as large a part of the node's swing, and the phase that one pulse corrects falls with it.

Not mended yet. The switch and its two dummies are to grow with the node (about 5 um), in the schematic and in the layout together, with the pulse driver sized for the larger gate; injection_slope and injection_slope_n8 are open until then.
