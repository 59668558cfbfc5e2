* behavioural div23
.subckt div23 clk modin p modout out vdd vss
.ends div23
