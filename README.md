# ammolite-clock

ammolite-clock is the fabric clock of a network-on-chip switch on SKY130 (sky130A). It multiplies a 100 MHz
reference by N = 8 or 10 and drives a 0.5 pF clock spine at 800 MHz or 1.0 GHz from 1.8 V ±5 % over
-40 to 125 °C. A three-stage current-starved ring is injection-locked once per reference cycle, which resets
the ring's accumulated jitter. A frequency-tracking loop (divider, PFD, charge pump and passive filter) keeps
the ring's free-running frequency at N·fref, so that the injection corrects noise and not a frequency error.
A switched-capacitor band search first places the ring in one of 64 narrow bands, which keeps the fine gain low.

```
 ref ─► injpulse ──inj──────────────►┐
          │ refd                      ▼
          ▼                  ┌─────── ring ◄── band[5:0]
   fb ─► pfd ─► cp ─► lpf ─► vctrl    │ out
          ▲      ▲ preset             ├─► outbuf ─► clk_out (0.5 pF spine)
          │      │                    ├─► div2 ─► div45 ─► fb      (N = 8 / 10)
   bias ──┴─► every analog block      └─► pre32 ─► pre_clk ─► logic
```

Every analog block is a hand-written SPICE subcircuit of kit devices (`cells/`), simulated with junction
areas and estimated wire loads. The top subcircuit `ammolite` (`top/ammolite.spice`) joins them and is
included by the loop decks. The behavioural views of the blocks (`behavioural/`) close the same loop for
development and for the corner runs.

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. It runs
every bench of `signoff/ammolite.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/ammolite.limits.toml`, copied unchanged). The last line of a run
is its verdict, and only SIGNOFF PASS is signed off. Every limit not met yet, and every part of the
specification not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Use

Set-up, then the typical settling run of the whole transistor loop:

```
make setup
make settle
```

`make test` is the test command that CI runs (`.ci/run`): the Python tests, then `signoff run` on every
configuration in `signoff/`, then the list of open items. One bench runs at one corner with
`make bench BENCH=ring CORNER=ss_125c_1v71`.

| path | contents |
|---|---|
| cells/ | one subcircuit a block |
| top/ | the top subcircuit |
| behavioural/ | behavioural views of the blocks |
| benches/ | ngspice decks and command benches |
| ammolite/ | loop decks, balance search and edge-time measurements |
| tests/ | pytest cases of the measurement code, planted faults |
| doc/ | block notes, design failures, design review |
| signoff/ | sign-off configuration, locked limits, open items |

## CPU time

CPU_TABLE
