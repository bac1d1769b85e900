# Low-threshold transmission-gate steering switches

Transmission gates of nfet_01v8_lvt (0.84/0.15 um) and pfet_01v8_lvt (0.84/0.35 um) replaced the single steering switches, so that the switches work well above threshold at mid-range vctrl. Driven from ideal-edge inverters the pump's charge at zero offset stayed within 0.035 fC at tt_27c_1v80, but with the PFD driving them, a scratch deck of the PFD and pump at tt_27c_1v80 measured -0.49 fC a cycle at every offset, about 90 ps of offset at 5 uA. Halving the pmos devices gave -0.39 fC and doubling the nmos devices -0.68 fC: the channel charge of the eight switches, shared differently between vctrl and the steering node at the PFD's slower edges, does not cancel over a cycle. The single standard switches were restored, which leaves the steering node's mismatch (see the note on the steering node).
