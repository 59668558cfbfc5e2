* div23
.subckt div23 clk modin p modout out vdd vss

* invert programming bit
xmpbn pb p vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpbp pb p vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* toggle stage 1, x1 = q1 + p*q3
* three-high pull-up stack, so widest devices of the cell
xm1pc x1 clk a1 vdd sg13_lv_pmos w=2u l=0.13u
xm1pq a1 q1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xm1pp a1 pb b1 vdd sg13_lv_pmos w=2u l=0.13u
xm1ps b1 q3b vdd vdd sg13_lv_pmos w=2u l=0.13u
xm1nq x1 q1b c1 vss sg13_lv_nmos w=0.8u l=0.13u
xm1np c1 pb vss vss sg13_lv_nmos w=0.8u l=0.13u
xm1ns c1 q3b vss vss sg13_lv_nmos w=0.8u l=0.13u

* toggle stage 2
xm2p y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm2nx y1 x1 d1 vss sg13_lv_nmos w=1u l=0.13u
xm2nc d1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* toggle stage 3
xm3p q1b y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm3ny q1b y1 e1 vss sg13_lv_nmos w=1u l=0.13u
xm3nc e1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* drive next cell
xmon out q1b vss vss sg13_lv_nmos w=1u l=0.13u
xmop out q1b vdd vdd sg13_lv_pmos w=2u l=0.13u

* modulus stage 1, x3 = not(modin*q1)
xm4pc x3 clk a3 vdd sg13_lv_pmos w=1.5u l=0.13u
xm4pm a3 modin vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm4pq a3 out vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm4nm x3 modin c3 vss sg13_lv_nmos w=0.8u l=0.13u
xm4nq c3 out vss vss sg13_lv_nmos w=0.8u l=0.13u

* modulus stage 2
xm5p y3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5nx y3 x3 d3 vss sg13_lv_nmos w=0.8u l=0.13u
xm5nc d3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u

* modulus stage 3
xm6p q3b y3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6ny q3b y3 e3 vss sg13_lv_nmos w=0.8u l=0.13u
xm6nc e3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u

* drive previous cell
xmmn modout q3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmmp modout q3b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends div23
