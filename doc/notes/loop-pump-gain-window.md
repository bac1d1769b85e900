# Loop: the pump gain run ended before its last window

The first corner runs at ss_125c_1v71 and ff_m40c_1v89 with the pump's charge gain failed before their first
balance run: the window of the last cycle was to end half a period after its reference edge, exactly where the
run ended, and the stop time written with six significant digits fell a few femtoseconds short of it. The run
at tt_27c_1v80 had passed by the rounding alone. The run now goes on for 1 ns past its last window.
