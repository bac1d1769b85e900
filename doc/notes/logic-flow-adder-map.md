# Logic flow: ripple adders from the platform's adder map

The first run of the flow used the sky130hd platform's adder map, which maps every adder to chains of full-adder cells. The long-count path of the sequencer (sum plus window_count, the comparison with 64·N, the distance and its comparison with the kept distance, into band_next) then ran through five fa_2 carry stages of about 0.75 ns each at ss_100C_1v60. The flow's repair left the path at -1.27 ns of setup slack against the 10 ns reference period, and repair_timing after global routing spent its iterations on that one endpoint.

The flow now runs with an empty ADDER_MAP_FILE, so that ABC maps the arithmetic for speed with the rest of the logic. The same RTL then met setup at every corner with no change to the constraints, at about 2 % more cell area.
