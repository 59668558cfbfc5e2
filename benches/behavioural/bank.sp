* behavioural bank
.global bank_sense
.subckt bank outp outn bank4 bank3 bank2 bank1 bank0 vdd vss
bsense bank_sense vss v=16*(v(bank4)>0.6)+8*(v(bank3)>0.6)+4*(v(bank2)>0.6)+2*(v(bank1)>0.6)+(v(bank0)>0.6)
.ends bank
