# Model: pre32's delay read as 31 ps

The first prescaler fit took the delay from the last falling clock edge before pre_clk rose and read 31 ps at
tt_27c_1v80, which no chain of five toggle stages can make. The ripple delay is about 1.02 ns, longer than the
1 ns clock period, so the last edge before the output was not the one that caused it. The fit now clocks two
pre32 at 1.0 and 1.25 GHz from the same release. Both outputs first rise k clock edges after release plus the
delay, so the difference of the two times gives k and then the delay, without reading any node inside pre32.
