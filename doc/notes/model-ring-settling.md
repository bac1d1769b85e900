# Model: the tuning fit read the ring before its bias had settled

The agree bench on the nine-point law (commit 9d545df at tt_27c_1v80, commit 79c11db at ss_125c_1v71 and
ff_m40c_1v89) found the transistor loop's balance 30, 80 and 12 mV above the model's, and its free-running lock
at 1.0 GHz 38, 82 and 32 mV above the model's (0.953 against 0.915 V at tt). At ss_125c_1v71 the balance search
took four runs, the transistor loop's vctrl had not passed its peak within the 78 cycles that the model's own
peak asked for, and the bench stopped without a figure.

A free-running run of the whole loop deck at ss_125c_1v71 (the bench's own step_off deck with ftl_en and inj_en
low after the start, vctrl held) read 0.99667 GHz at 0.6417 V and 1.00021 GHz at 0.7234 V, where the model's
table has 1.00005 and 1.00354 GHz. The loop deck's ring was therefore 0.33 % slower. Neither the injection
pulse generator in place of the fit's kick source, nor the real prescaler, output buffer and divide-by-4/5 in
place of the fit's gate loads, moved it by more than 0.01 %.

The cause is the fit's window. Its ring runs started from the balanced operating point with one pulse and read
the frequency from 3 to 9 ns. In runs of 40 ns of the fit's own deck, that window read fast by 0.45 to 0.49 % at
tt_27c_1v80, 0.26 to 0.30 % at ss_125c_1v71 and 0.43 to 0.51 % at ff_m40c_1v89 against the last 10 ns, and the
error falls with a time constant of about 3 ns:

| window (ns) | 3 to 9 | 6 to 12 | 9 to 15 | 12 to 18 | 15 to 21 | 20 to 26 |
|---|---|---|---|---|---|---|
| tt_27c_1v80, band 15, 0.9 V (%) | +0.469 | +0.153 | +0.053 | +0.021 | +0.008 | +0.001 |
| ss_125c_1v71, band 3, 0.9 V (%) | +0.280 | +0.112 | +0.044 | +0.018 | +0.008 | +0.002 |
| ff_m40c_1v89, band 29, 1.3 V (%) | +0.513 | +0.250 | +0.104 | +0.049 | +0.022 | +0.007 |

The period spread within a window stayed far below the 1 % that ring_runs checks, so no run was repeated. A step
of vctrl inside a run settles no faster (1.4 to 3.1 % off 2 ns after a step of 0.1 to 0.3 V), so a staircase of
vctrl in one run would not save the settling of each point.

The fit's ring runs now settle for 15 ns before their 6 ns window (RING_SETTLE in ammolite/fits.py), which leaves
at most 0.03 % and costs about 2.3 times the CPU of each ring run. The ring bench also reads its frequencies from
3 ns after the start (SKIP in benches/ring.py), with an ideal 20 uA in place of the bias block; whether it carries
the same error was not checked.
