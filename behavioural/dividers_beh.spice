* behavioural dividers on xspice counters
.subckt div2_beh vdd vss clk rst out
aclk [clk rst] [clkd rstd] adc_div
agate [clkd ~rstd] clkg and_div
adiv clkg outd fdiv2
adac [outd] [out] dac_div
.model fdiv2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends

.subckt div45_beh vdd vss clk tap nsel rst out n45=5 delay=30e-12
aclk [clk rst] [clkd rstd] adc_div
agate [clkd ~rstd] clkg and_div
adiv clkg outd fdiv45
adac [outd] [out] dac_div
.model fdiv45 d_fdiv(div_factor={n45} high_cycles=2 i_count=0 rise_delay={delay} fall_delay={delay})
.ends

.subckt pre32_beh vdd vss clk rst out
aclk [clk] [clkd] adc_div
adiv clkd outd fdiv32
adac [outd] [out] dac_div
.model fdiv32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends

.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model adc_div adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
