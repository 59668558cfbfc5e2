* behavioural pfd
.subckt pfd ref fb up upb dn dnb phase_ok vdd vss
abridge [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
aone one highsource
.model highsource d_pullup(load=0)
azero zero lowsource
.model lowsource d_pulldown(load=0)
aup one dref zero clear dup nup flop
adn one dfb zero clear ddn ndn flop
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
aand [dup ddn] clear and2
.model and2 d_and(rise_delay=400p fall_delay=100p)
aout [dup nup ddn ndn] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
rok phase_ok vss 1meg
.ends pfd
