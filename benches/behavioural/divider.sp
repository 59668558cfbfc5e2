* behavioural divider
.subckt divider clk ratio3 ratio2 ratio1 ratio0 fb vdd vss
aclk [clk] [dclk] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
adiv dclk dfb divide
.model divide d_fdiv(div_factor=30 high_cycles=15 rise_delay=1p fall_delay=1p)
afb [dfb] [fbraw] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
rfb fbraw fb 10
.ends divider
