# Power: time step of the loop run

The power bench runs the locked transistor loop at 20 ps time points, where the balance runs of the corner and
settle benches use 5 ps for their edge times. The supply currents are averaged over whole reference cycles,
so they need no fine edge placement.

The loop part of the bench was run once at each step at tt_27c_1v80 on the extracted ring (band 14, vctrl
0.8368 V, ten read cycles of ten output cycles each), from commit 3ddfb40:

    python3 benches/power.py --parts loop --step 5e-12

with the header and netlists of a `signoff sim signoff/ammolite.toml power --corner tt_27c_1v80` run.

| block | 20 ps (mW) | 5 ps (mW) | change (%) |
|---|---|---|---|
| bias | 0.0503 | 0.0503 | 0.00 |
| injpulse | 0.1616 | 0.1615 | 0.08 |
| ring | 4.0629 | 4.0601 | 0.07 |
| div2 | 0.0916 | 0.0915 | 0.15 |
| div45 | 0.0438 | 0.0439 | 0.09 |
| pfd | 0.1373 | 0.1374 | 0.12 |
| cp | 0.0607 | 0.0607 | 0.01 |
| outbuf | 2.7872 | 2.7850 | 0.08 |
| pre32 | 0.0828 | 0.0827 | 0.17 |
| loop | 7.4782 | 7.4730 | 0.07 |

Every block moves by less than 0.2 %, inside the 1 % that the bench allows, so 20 ps is kept. The power run
itself took 61 s of CPU at 20 ps and 159 s at 5 ps, with the machine shared by other runs.
