# Bias: the bench left the tail output open

The bias bench left ibias_tune open, so bias_power (0.1499 mW at ff_m40c_1v89) left out the tail's 5.2 uA.

## Fix

The bench now loads ibias_tune with a pfet diode as it loads the other outputs (commit 60d3fd7), and bias_power reads 0.160 mW at ff_m40c_1v89 (`signoff sim signoff/ammolite.toml bias --corner ff_m40c_1v89 --samples 0 -j 1`). The row is over its limit and stays in signoff/pending.
