* pump noise bench
.include header.spice
.include cells.spice
.include stdcells.spice
* The sign-off header may select KLU, which has no noise analysis.
.option sparse
.param vout=0.6

vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* both halves on, as during the detector's overlap in lock
vup up_source 0 {vdd}
vdn dn_source 0 {vdd}
xup_buf up up_source vdd 0 sg13g2_buf_4
xupb_inv upb up_source vdd 0 sg13g2_inv_4
xdn_buf dn dn_source vdd 0 sg13g2_buf_4
xdnb_inv dnb dn_source vdd 0 sg13g2_inv_4
venable enable_source 0 {vdd}
vhold hold_source 0 0
xenable_buf enable enable_source vdd 0 sg13g2_buf_1
xhold_buf hold hold_source vdd 0 sg13g2_buf_1

* bias block as the reference
xbias vdd 0 vdd 0 ibias_pump ibias_vco vhold vvar bias
rvco_load ibias_vco vdd 10k

* control node held at vout, C1 node at the hold voltage through the filter resistor
xpump up upb dn dnb enable hold vhold ibias_pump out vc1 vdd_pump 0 pump
vout out 0 dc {vout} ac 1
xfilter_res vc1 out 0 rppd w=2u l=9.04u

* output current in A as V
hsense sense 0 vout 1

.control
noise v(sense) vout dec 10 1k 10g 1
setplot noise1
write pump.raw all
.endc
.end
