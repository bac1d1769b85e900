# Layout: the supply sink's gate stub against a pfet gate stub

The CI run of commit de39f83 ended `signoff run signoff/ring.toml` with SIGNOFF FAIL: both DRC decks found metal1
0.12 um from metal1 (m1.2, met1.2) in the bias cell. The drawing of commit a1a2641 had not been through the
ring's configuration, because the Makefile's loop stopped at the IP's configuration in the CI run of commit
ac2d02d.

xsupply (0.77/8.5 um) lies in the nfet row under the pfets xpresetdiode and xpresetcopy. Its gate is local
interconnect alone, with its one contact to metal in the middle, and from there its vdd stub rose through the
gate channel to the vdd track, beside the 0.9 um wide gate stub that xpresetdiode brings down to the
preset_drain track. The via pad at the top of the rising stub came 0.12 um from it.

The gate of an all-local-interconnect device now gets its contact to metal where its stub leaves, and
xsupply's stub leaves from under the edge between xpresetdiode and xpresetcopy, midway between their gate
stubs (0.9 um of clearance on each side). The ring's configuration then ended SIGNOFF PASS, LVS included (`signoff run
signoff/ring.toml`, 2026-12-24).
