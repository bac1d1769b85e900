# Loop: the pump ran while the divider was held

The first behavioural loop runs closed the tracking loop from the start while the divider reset was still
held. With no fb edge, the PFD left up asserted from the first refd edge, and vctrl rose by 140 mV in 130 ns
of the settle bench at tt_27c_1v80, which pulled the ring out of injection lock and slipped cycles. The loop
enable (ftl_en) is now raised one and a half reference cycles after the divider reset falls, when the first fb
edge has reset the PFD and no pump pulse is on, as the start-up sequence does.
