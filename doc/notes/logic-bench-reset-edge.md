# Every flip-flop unknown at the start of the cocotb bench

The first run of the cocotb bench stopped at 1 ns: the controls read from the RTL were unknown. The bench top declared rst_n with the value 0, and the harness then wrote 0 again, so the reset input never had a falling edge. The flip-flops' asynchronous reset responds to an edge in simulation, and each flip-flop kept its unknown start value until its first clock. rst_n now starts at 1 in the bench top and the harness drives it low at 1 ns, which resets every flip-flop before any clock edge. The Icarus reset test starts the same way.
