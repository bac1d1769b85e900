# Loop: a mismatch sample's free-running ring stalled in its operating point

In the CI run of commit ac2d02d the corner bench at tt_27c_1v80 mismatch sample 4 ran one transient of its
free-running ring session for over 50 minutes at full CPU (band 18, vctrl 0.5 V) and was stopped, so
spur_mismatch had no figure for that sample. In every run of that session the operating point failed dynamic
gmin, true gmin and source stepping, and ngspice fell back to its transient operating point. That fallback
runs the circuit for up to 10 us, and when the ring starts to oscillate inside it, it follows about 10,000
cycles of the ring at the ring's own time step.

The cause is pre32 with a static clock, as met before with div45 (note "Loop: the free-running ring decks had
no operating point at ff") and with the ring bench's sample 3 (note "Ring bench: a mismatch sample without an
operating point"). The free-running ring decks held div2 and div45 in reset but ran pre32 from time zero. At
the operating point the ring sits balanced, its tap drives out_pre to a rail, and the dynamic nodes of pre32's
TSPC stages are driven by no device. Operating points of the session's deck on the cells of that CI run, with
the run folder's .spiceinit:

| deck (band 2, vctrl 0.9 V) | outcome |
|---|---|
| pre32 running from time zero | every stepping fails, transient operating point |
| pre32 held in reset | dynamic gmin stepping |

The free-running ring decks now hold pre32 in reset until 1 ns, the start that its reset gives it in the IP,
as the ring bench does. pre32 is only a load there; the runs read out_div. A replay of the stalled session's
nine runs on that deck found every operating point by direct Newton iteration or dynamic gmin stepping, in
59 s of CPU for all nine. The same replay with pre32 running from time zero fell back to the transient
operating point in five of its first six runs, and its seventh run was stopped after 11 minutes of CPU
without ending.
