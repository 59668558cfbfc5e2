* behavioural filter
.subckt filter out vc1 vss
rzero out vc1 7.2k
cone vc1 vss 33p
ctwo out vss 0.5p
.ends filter
