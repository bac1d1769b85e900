# Loop: the flat bottom of the drawn ring's tuning curve costs phase margin

With the nine-point tuning law the model bench reads the loop at the chord gain of every 0.1 V step of the fine
range. At tt_27c_1v80 (`signoff sim signoff/ammolite.toml model --corner tt_27c_1v80`, commit 9d545df, cells of
commit fc694c5) phase_margin_deg reads 47.3° against the specification's 50°. The worst case is N = 10 in
band 16, the band below the one nearest 1.0 GHz, on the step from 0.5 to 0.6 V. Its chord gain is 27.8 MHz/V,
the pump's lowest slope near balance is 0.0053 fC/ps, and the crossover falls to 53 kHz, close to the filter's
zero at 44.6 kHz (17.6 kΩ, 202.4 pF). With that filter and pump the loop needs at least 32.2 MHz/V on every step
at N = 10 and 25.8 MHz/V at N = 8 for 50°, and at most 415 and 332 MHz/V for a 1 MHz bandwidth.

The cause is the tuning branch of the drawn ring, whose devices carry almost no current below about 0.8 V
(doc/notes/ring-tuning-knee.md). The steps of band 15 in this fit are 35, 67, 80, 90, 161, 289, 348 and
321 MHz/V from 0.5 V upwards, and those of band 16 lie about 2 % lower. The quadratic law hid this, because it
put 174 MHz/V on every step. The lock vctrl itself (0.915 V, 129 MHz/V) keeps 67.6° (phase_margin_lock_deg).

Nothing in the loop is changed here. The fix is the linear tuning branch of the ring (review finding X3). The
curves of attempt 2 on branch knee give 68 to 154 MHz/V on every step at tt_27c_1v80, which with this run's
filter and pump gives at least 62.3° (a calculation with ammolite.loopgain on that note's table, not a bench
run).
