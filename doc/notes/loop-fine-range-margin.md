# Loop: the bent tuning curve of the drawn ring breaks margin and bandwidth

With the nine-point tuning law the model bench reads the loop at the chord gain of every 0.1 V step of the fine
range (`signoff sim signoff/ammolite.toml model --corner CORNER`, commit 9d545df, cells of commit fc694c5):

| corner | phase_margin_deg (at least 50) | worst case | tracking_bw_mhz (at most 1) | worst case | phase_margin_lock_deg |
|---|---|---|---|---|---|
| tt_27c_1v80 | 47.3 | N = 10, band 16, 0.5 to 0.6 V, 27.8 MHz/V | 0.910 | N = 8, band 31, 1.1 to 1.2 V, 299 MHz/V | 67.6 |
| ss_125c_1v71 | 58.3 | N = 8, band 20, 0.5 to 0.6 V, 21.0 MHz/V | 0.458 | N = 8, band 18, 1.1 to 1.2 V, 100 MHz/V | 64.3 |
| ff_m40c_1v89 | 40.1 | N = 10, band 28, 0.5 to 0.6 V, 33.1 MHz/V | 1.518 | N = 8, band 50, 1.2 to 1.3 V, 634 MHz/V | 63.0 |

The least margin comes from the bottom step in every corner, where the crossover falls to about 55 kHz, near
the filter's zero (44.6 kHz at tt, 60.4 kHz at ff). The widest bandwidth comes from the top steps at N = 8. With
each corner's own filter and the pump's slopes near balance, 50° needs at least 32.2 MHz/V on every step at
N = 10 at tt_27c_1v80 and 57.6 MHz/V at ff_m40c_1v89, and 1 MHz allows at most 332 and 404 MHz/V at N = 8.
The lock vctrl itself holds more than 63° at every corner.

The cause is the tuning branch of the drawn ring, whose devices carry almost no current below about 0.8 V and
then a current that rises as the square of the overdrive (doc/notes/ring-tuning-knee.md). The steps of band 29
at ff_m40c_1v89 are 34, 95, 120, 124, 146, 343, 654 and 777 MHz/V from 0.5 V upwards, and those of band 15 at
tt_27c_1v80 35, 67, 80, 90, 161, 289, 348 and 321 MHz/V. The quadratic law hid this, because it put 174 and
279 MHz/V on every step at tt and ff.

Nothing in the loop is changed here. The fix is the ring's linear tuning branch (review finding X3), whose steps
must stay between about 60 and 330 MHz/V at every corner with the present filter. The curves of attempt 2 on
branch knee give 68 to 154 MHz/V on every step at tt_27c_1v80, which with this run's filter and pump gives at
least 62.3° (a calculation with ammolite.loopgain on that note's table, not a bench run).
