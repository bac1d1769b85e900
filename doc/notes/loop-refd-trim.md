# Loop: refd reached the PFD 380 ps before the counted edge

At the first integration of the whole transistor loop at tt_27c_1v80, fb (the divided injected edge) arrived
378 ps after refd. The refd path held the replica of the pulse path and four fast inverters, while the
counted edge also passes the injection switch, the ring node, the tap buffer and the divider, about 420 ps
after the pulse. Balancing that offset would need about 0.4 V more vctrl and a correction of hundreds of
picoseconds every cycle, and the balance search ran out of range. The refd delay section was lengthened by
two inverters at L = 0.3 um and two at L = 0.2 um, which the settle bench reads as the remaining delta t.
Because these are fixed gate delays, the offset will move over corners. A delay made from replicas of the
divider's flip-flops, or a trim, is the fix that the corner runs will judge.
