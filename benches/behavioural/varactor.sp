* behavioural varactor
.global vctrl_sense
.subckt varactor outp outn vctrl vvar vss
bsense vctrl_sense vss v=v(vctrl)
cchannel vctrl vss 0.6p
.ends varactor
