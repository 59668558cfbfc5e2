* div23
.subckt div23 clk modin p modout out vdd vss

* invert programming bit
* near minimum, since p is static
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
* sized to discharge y1 within half a period at 3.2 GHz, slow
xm2p y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm2nx y1 x1 d1 vss sg13_lv_nmos w=1u l=0.13u
xm2nc d1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* toggle stage 3
* q1b carries the critical edge and the stage 1 feedback, so as wide as stage 2
xm3p q1b y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm3ny q1b y1 e1 vss sg13_lv_nmos w=1u l=0.13u
xm3nc e1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* restore q1 for the modulus stage
* small, it only loads modulus stage 1 and the output inverter
xmqn q1 q1b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqp q1 q1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* drive next cell on the falling edge of q1
* The next cell then returns modin two input periods before it is sampled, instead of one.
* 1/2 um drives the next cell's clock, about 10 um of gate
xmon out q1 vss vss sg13_lv_nmos w=1u l=0.13u
xmop out q1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* modulus stage 1, x3 = not(modin*q1)
* two-high stacks, 1.5 um PMOS against 0.8 um NMOS
xm4pc x3 clk a3 vdd sg13_lv_pmos w=1.5u l=0.13u
xm4pm a3 modin vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm4pq a3 q1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm4nm x3 modin c3 vss sg13_lv_nmos w=0.8u l=0.13u
xm4nq c3 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u

* modulus stage 2
* smaller than the toggle stages, since modout has two input periods to settle
xm5p y3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5nx y3 x3 d3 vss sg13_lv_nmos w=0.8u l=0.13u
xm5nc d3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u

* modulus stage 3
xm6p q3b y3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6ny q3b y3 e3 vss sg13_lv_nmos w=0.8u l=0.13u
xm6nc e3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u

* drive previous cell
* one modulus stage 1 of load
xmmn modout q3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmmp modout q3b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends div23
