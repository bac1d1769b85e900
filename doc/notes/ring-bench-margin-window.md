# Ring bench: no figure when the fastest band falls short of a target

With the tuning split of commit 8e83112 and the three-device injection switch of commit bc76645 together (commit 5e3225b), the ring bench at ss_125c_1v71 stopped with "no band measured near 1000 MHz", and every ring row at that corner had no value (run m_ring_ss). The failing step was the extraction-margin search, which repeats the band search with 0.3 C0 more on every ring node. There band 0 ran at 0.785 GHz at the preset vctrl, and the search's window, sized to read rings down to 0.9 of the target, measured every code as too slow, so no band was chosen and no margin was read. The row band_1000_extraction_margin was failing already (-17.35 % on the tuning branch alone), and the bench should have printed that figure rather than fail the whole corner.

The margin search and its two end points now use windows that read rings down to 0.6 of the target. The search then finds band 0 at 0.785 GHz and prints inband_1000_extra_pct = -17.66 at ss_125c_1v71 with every other row measured (run m_ring_ss2, commit 9b8b400, 189 s of CPU). The main search keeps its 0.9 window, because there a band that falls short of a target already fails band_*_inside.
