# Ratio read from the first output period after reset

The first dividers bench read the pre32 ratio from the first and third output edges after reset release. At ss_125c_1v71 it printed 31.991 at 1.0 GHz, and a scratch sweep printed 32.10 at 4.0 GHz although the prescaler counted correctly. The first output edge after release comes from stages whose precharge and hold nodes start from the reset state, so its delay differs from that of the following edges by several picoseconds, which a two-period window turns into a ratio error of a few thousandths. The bench now reads every ratio between edges that follow at least one full output period, and the ratios print as 32 to within the interpolation of the 8 ps time step.
