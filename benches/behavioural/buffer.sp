* behavioural buffer
.subckt buffer inp inn out vdd vss
bout raw vss v=0.6+0.6*tanh(20*(v(inp)-v(inn)))
rout raw out 100
cout out vss 5f
.ends buffer
