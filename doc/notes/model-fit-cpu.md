# Model: tuning fit decks too slow with many rings in one deck

The first tuning fit put ten rings, each with its bias block, dividers, PFD, prescaler and output buffer,
into one deck, and the bands around the targets into a second deck of 26 ns. The second deck had not
finished after 4 min of CPU at tt_27c_1v80 on a shared machine. The kit's model subcircuits expand at a cost
that grows faster than the number of instances, and the divider and output stages cost as much as the ring.
The fit now runs one ring with its bias block and div2, with kit gates the size of the first stages of pre32
and outbuf on the other taps, and steps the band code and vctrl by alter between short transients of 9 ns,
each with a time step set for the fastest frequency that the band can reach. The divider, pulse and refd
delays come from a separate 7 ns run with every block but pre32 and outbuf. Both tuning decks together
take about 31 s.
