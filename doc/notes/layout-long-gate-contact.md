# Layout: the 4 um tuning nfet shorted vctrl to ibias_ring

The tuning nfet of the second tuning branch (w = 0.42 um, l = 4 um) first came out of LVS with vctrl and ibias_ring shorted. The generator splits a long gate contact into three rectangles that only together match the poly contact, so the script, which took a contact equal to a poly contact for a gate, took two of them for drains and drew their wires to the drain tracks. A contact is now a gate contact when it lies within a poly contact.

The same device then failed met1.3a and met1.3b in Magic and m1.3ab in the kit's deck: the generator's metal1 over the 3.9 um gate contact counts as wide metal, and the drain contacts sit 0.16 um from it. A gate longer than 3 um is now generated without gate vias (viagate 0), so the contact stays in local interconnect, and the script adds one mcon in its middle.
