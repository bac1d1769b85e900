# Ring: halving the reference current moved the line current and tuning share by corner

The bias block sank the ring's reference current ibias_ring (5 units of the sum) into the ring's pfet line diode. Halving that current, with a six-fold copy inside the ring and the preset side's copy halved with it (commit a629dde), cut bias_power at ff_m40c_1v89 from 0.160 to 0.132 mW with the tail output loaded (bias bench, `signoff sim signoff/ammolite.toml bias --corner ff_m40c_1v89 --samples 0 -j 1`).

A schematic operating point of the ring on those cells (xcopy 7.17 um, xpresetcopy 3.1 um) moved the line current by +7 % at tt_27c_1v80, +13 % at ss_125c_1v71 and +0.5 % at ff_m40c_1v89, and the tuning share from 10.54, 13.37 and 8.83 % to 10.75, 12.56 and 10.11 %. The line diode at l = 0.35 um sits at a source-drain voltage of 1.3 to 1.5 V while its copies sit near 0.9 V, so channel-length modulation sets the copy ratio, and it differs by corner. With the first sizes (xdiode 0.49 um) the ring ran 10 % slower and its fine range at ff_m40c_1v89 rose from 11.1 to 14.9 %.

## Fix

The change was withdrawn (revert of commit a629dde). bias_power stays in signoff/pending.
