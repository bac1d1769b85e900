# Layout: signoff refuses an extraction with the units' plates joined

Every unit of the bank has a plate of its own, so Magic's extraction holds 15 units a node whose switches, keepers and MIMs are not parallel as drawn, and scripts/merge_parallel.py cannot array them. Joining the plates of one bit's units into one node, with their capacitances summed, took the extracted ring from 221 to 122 device lines. The ring bench's band-end deck at tt_27c_1v80 (run bank_ring_tt, rerun by hand with either netlist) then used 27.2 s of CPU against 37.6 s, and its twelve frequencies agreed within 0.002 %.

signoff compares the netlist that a bench simulates with the cell's schematic and refused the joined one ("not an extraction of this cell: cap_mim_m3_1: 21 in the layout, 54 in the schematic; 62 nets in the layout, 95 in the schematic"), so no ring row was measured. The join is therefore an option of the script (--join-units), and `make extracted` leaves the plates apart. The benches simulate 221 device lines, and the ring bench at tt_27c_1v80 used 124 s of CPU with them.
