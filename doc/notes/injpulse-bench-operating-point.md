# injpulse: the bench's operating point failed with the divider and the PFD as loads

To load refd with the PFD as in the top level, the injpulse bench first held div45 behind div2 and a PFD on refd and fb for each ring. At ss_125c_1v71 dynamic gmin, true gmin and source stepping all failed and ngspice fell back to a transient operating point, so a run took 548 s of CPU instead of about 150 s, and the fast corner ran for more than 19 minutes before it was stopped. The TSPC and PFD latches have no single DC solution. refd is now loaded by the gates that the PFD's refd input presents (2.34 um of pfet and 3 um of nfet gate) with the PFD's own wire and the top level's 10 fF route, and the dividers bench loads fb in the same way, so both PFD inputs see the same load.
