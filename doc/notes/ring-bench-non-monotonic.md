# Ring bench: a ring that is not monotonic stopped the bench

With the planted fault (band bit 4 driven from the wrong polarity) the ring bench exited with an error at
ss_125c_1v71 instead of reading a failing figure. Its margin search assumed that extra capacitance only slows
the ring and searched no code above the best band, where no band of the faulty ring reached 1.0 GHz, and a
neighbour band slower than the measurement window raised an error. The margin search now covers every code, a
band slower than its window reads 0 Hz and so shares no range with its neighbour, and where neither bracketing
code oscillates the nearest code that the search visited is taken. The faulty ring then reads
band_1000_overlap of -96.9 % at tt_27c_1v80 and -43.7 % at ff_m40c_1v89, and the clean ring's figures are
unchanged.
