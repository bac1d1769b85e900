# Loop: the bent tuning curve of the drawn ring breaks margin and bandwidth at ff

With the nine-point tuning law the model bench reads the loop at the chord gain of every 0.1 V step of the fine
range (`signoff sim signoff/ammolite.toml model --corner CORNER --samples 0 -j 1`, commit 7f7af0f, cells of
commit fc694c5):

| corner | phase_margin_deg (at least 50) | worst case | tracking_bw_mhz (at most 1) | worst case | phase_margin_lock_deg |
|---|---|---|---|---|---|
| tt_27c_1v80 | 51.4 | N = 10, band 15, 0.5 to 0.6 V, 34.8 MHz/V | 0.908 | N = 8, band 31, 1.1 to 1.2 V, 298 MHz/V | 65.7 |
| ss_125c_1v71 | 59.1 | N = 10, band 4, 0.5 to 0.6 V, 27.7 MHz/V | 0.461 | N = 8, band 18, 1.1 to 1.2 V, 101 MHz/V | 65.1 |
| ff_m40c_1v89 | 39.6 | N = 10, band 30, 0.5 to 0.6 V, 32.2 MHz/V | 1.526 | N = 8, band 49, 1.2 to 1.3 V, 638 MHz/V | 63.4 |

The least margin comes from the bottom step at every corner, where the crossover falls to 53 to 65 kHz, near the
filter's zero (44.6, 33.1 and 60.4 kHz at tt, ss and ff). The widest bandwidth comes from a top step at N = 8.
With each corner's own filter and the pump's slopes near balance, 50° needs at least 32.2, 16.4 and 57.6 MHz/V on
every step at N = 10 (tt, ss, ff), and 1 MHz allows at most 332, 235 and 404 MHz/V at N = 8. The lock vctrl
itself holds more than 63° at every corner.

The cause is the tuning branch of the drawn ring, whose devices carry almost no current below about 0.8 V and
then a current that rises as the square of the overdrive (doc/notes/ring-tuning-knee.md). The steps of the band
nearest 1.0 GHz from 0.5 V upwards are 35, 68, 81, 90, 157, 286, 354 and 324 MHz/V at tt_27c_1v80 (band 14),
28, 41, 46, 56, 85, 115, 117 and 102 MHz/V at ss_125c_1v71 (band 3), and 32, 94, 122, 124, 142, 329, 648 and
784 MHz/V at ff_m40c_1v89 (band 29). The quadratic law hid this, because it put 174 and 279 MHz/V on every step
at tt and ff.

Nothing in the loop is changed here. The fix is the ring's linear tuning branch (review finding X3), whose steps
must stay within about 60 to 330 MHz/V at tt and ff and 20 to 230 MHz/V at ss with the present filter. The
curves of attempt 2 on branch knee give 68 to 154 MHz/V on every step at tt_27c_1v80, which with this run's
filter and pump gives at least 62° (a calculation with ammolite.loopgain on that note's table, not a bench run).
