# Layout: metal3 below its minimum area at a lone via

After the MIM spacing was repaired, both DRC decks still reported one metal3 shape under its minimum area of 0.24 um² (met3.6, m3.6) in the bias cell. The degeneration node had a track in one channel only, so its metal3 riser was no more than the 0.34 um x 0.34 um pad of its via2. A riser shorter than 0.5 um is now drawn 0.5 um long.
