* behavioural bias
.subckt bias vdd vss enable vvar_bypass ibias_pump ibias_vco vhold vvar
bhold vhold vss v=v(vdd)/2
bvar vvar vss v=v(vdd)/2+0.45
.ends bias
