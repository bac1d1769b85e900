# Loop-enable switch in series with vctrl

The first charge pump placed the ftl_en switches between the steering switches and vctrl. The node between the two switches was left charged to the steering node's voltage at the end of each up or dn pulse and then discharged into vctrl, and the source and sink nodes stepped by the extra switch drop. The pfdcp bench at tt_27c_1v80 showed -1.0 fC of net charge per cycle with refd and fb aligned, a 100 ps static offset. The enable switches now sit between each current source and its steering pair, where a turned-on switch acts as a cascode, and vctrl sees only the steering switches. The same bench then showed 0.07 fC.
