* coil
.subckt coil outp outn vss
* series loss sets Q = 10 at 2.44 GHz: R = 2*pi*2.44G*2.0n/10
lseries outp mid 2.0n
rseries mid outn 3.07
* substrate capacitance of the spiral, one half at each end
csubp outp vss 30f
csubn outn vss 30f
.ends coil
