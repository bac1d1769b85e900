# Ring: slow bias lines blew the bench's CPU budget

The first ring drove the starving gates (about 1 pF in all) straight from the 20 uA diode at ibias_ring and from a 20 uA nfet diode. The bias lines settled with a time constant of 3 to 5 ns, and the ring frequency drifted by 1 % between 5 ns and 28 ns after start. The ring bench at tt_27c_1v80 therefore had to skip 12 ns of every transient and took 503 s of CPU time against its 3 min budget. The starving gates are now driven by pfet and nfet diodes at about 80 uA, mirrored 4x from ibias_ring, which settle the frequency to 0.05 % within 4 ns for 0.11 mW more.
