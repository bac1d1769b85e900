# Loop: a slow band was read as a stopped ring

The band search of the settle bench ran the free ring for 25 ns and asked for 8 rising edges of out_div in the
last 15 ns. At ss_125c_1v71 band 63 runs at 418 MHz, which makes only 6 edges there, so the search stopped
with "the ring does not oscillate at band 63" before it had measured a single band near 1.0 GHz. The run
length was set for the target frequency, while the bisection starts at the slowest band.

Every free-running run of the loop benches now lasts long enough for 5 edges at 0.3 GHz after 5 ns of
settling (23 ns), which is below the slowest band at the slow corner and the lowest vctrl. The frequency
comes from every edge after the settling time. A ring is taken as stopped only by its edges: fewer than
three after settling, a last edge more than two periods before the end of the run, or periods that still
spread by more than 20 %. A ring slower than 0.3 GHz that still runs reads its frequency from the edges it
made. The ring bench reads a band with fewer than three edges after its skip as stopped and fails, while a
band with more edges that is too slow for its window still reads 0 Hz as before. At ss_125c_1v71 the corner
bench searched from bands 0 and 63 and chose band 10.
