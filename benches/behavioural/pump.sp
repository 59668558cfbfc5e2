* behavioural pump
.subckt pump up upb dn dnb enable hold vhold ibias out vc1 vdd vss
bpump vss out i=(v(enable)>0.6)*1.0m*((v(up)>0.6)-(v(dn)>0.6))
cout out vss 0.1p
.ends pump
