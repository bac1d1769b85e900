# Pump: the dump follower lost its input pair above 1.0 V

The loop with its band searched at -40 C and 1.89 V and run at 125 C and 1.71 V has to hold vctrl near
1.16 V at tt. There it balanced at 1.083 V with a correction of 92 ps every reference cycle and a spur of
-20.7 dBc (corner bench, warm case, commit 2147211). The pumprange bench of the same commit read the pump's
offset with refd and fb aligned as 272.7 ps at vctrl 1.3 V with tt devices at 125 C and 1.71 V, 266.7 ps at
ss_125c_1v71 and 248.2 ps with ff devices hot, and the charge gain fell from 7.1 to 1.0 uA over 0.9 to 1.3 V.

Cause: the follower's NMOS stage had standard 5/4 um PMOS mirror loads. At 5 uA their source-gate voltage
left too little voltage across the input pair and the mirror output at vctrl 1.3 V and 1.71 V, so both left
saturation and dump fell up to 240 mV below vctrl with both currents steered to it. Every switch
event then moved the steering nodes by that difference. The PMOS stage is off above about 0.5 V and could not
take over. A copy of the pump with the follower replaced by an ideal unity-gain source (pumprange bench on a
scratch copy at tt_27c_1v80) gave the offsets of the mended pump within 3.5 ps, so the branches themselves
had their headroom.

Fix: low-threshold 10/2 um PMOS loads on the NMOS stage, and 8/2 um NMOS loads on the PMOS stage, which hold
its pair's drains near dump at the bottom of the range. Dump now stays within 3 mV of vctrl over 0.5 to 1.3 V
in every condition, the charge gain holds within 7 % over the range at each corner, and the warm case
balances at 1.161 V, where the loop's ring runs at 1.0 GHz at 1.159 V, and reads -42.6 dBc (corner bench,
warm case, cells of this fix).

The offset that remains after the fix, up to 22.0 ps at 0.5 V at ff_m40c_1v89 and 21.6 ps at 1.3 V at
ss_125c_1v71 (pumprange bench), is the same with the ideal follower (11.9 ps at 0.6 V at tt_27c_1v80 against
9.7 ps mended), so it comes from the steering branches and not from the follower.
