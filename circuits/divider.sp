* divider
.subckt divider clk ratio3 ratio2 ratio1 ratio0 fb vdd vss

* chain of 2/3 cells, last modulus input held high
xcell0 clk mod1 ratio0 mod0 out0 vdd vss div23
xcell1 out0 mod2 ratio1 mod1 out1 vdd vss div23
xcell2 out1 mod3 ratio2 mod2 out2 vdd vss div23
xcell3 out2 vdd ratio3 mod3 out3 vdd vss div23

* drive detector
* kit buffer keeps the detector wire off the last cell
xfb fb out3 vdd vss sg13g2_buf_2
.ends divider
