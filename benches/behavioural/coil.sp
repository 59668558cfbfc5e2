* behavioural coil
.subckt coil outp outn vss
.ends coil
