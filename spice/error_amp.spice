.subckt error_amp vdd vss nbias inp inn out wmiller=60 lzero=100

* input pair, split tail
xpair_n dn inn source_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 20 uA, about 0.3 ms
xpair_p first inp source_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpair_n
xtail_n source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 20 uA, four units of the bias diode
xtail_p source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xtail_n
xdegen source_n source_p vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2 kohm; light degeneration evens gm1 over the corners; no dc drop across it

* mirror load
xload_d dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold and 0.2 V of overdrive at 20 uA keep the pair drains high at ss_cold, so first can swing low enough to turn xdrive hard on
xload_o first dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xload_d

* output stage from vdd
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four times xload_d, near the density of xload_d at the xsink current, so little systematic offset; short l keeps the gate load on first small
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 80 uA, sixteen units; with xdrive this drives the pass gate well above the loop crossover

* miller compensation with a zero
* the zero flattens the amplifier's gain to gm1 times xzero above about 0.6 mhz, so the rail
* decap, not the miller cap, sets the crossover, which lies near 3 to 8 mhz and holds the rail through load steps
xmiller first zero sky130_fd_pr__cap_mim_m3_1 w={wmiller} l=50 $ 6 pf at the default width, 5.7 pf at wmiller 57
xzero zero out vss sky130_fd_pr__res_high_po w=0.69 l={lzero} $ about 47 kohm at the default length; gm1 times this is a gain near 10 above the zero

* overshoot boost
xboost_p boost_d inp boost_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide and undegenerated, so it sits in weak inversion and switches within about 60 mV at every corner
xboost_n vdd inn boost_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xboost_p
xboost_tail boost_s nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 uA, two units of the bias diode
xboost_load boost_d boost_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ xboost_copy passes on two thirds of this
xboost_copy excess boost_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.5 uA here with the inputs balanced, well under the threshold
xboost_threshold excess nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA; xboost_out stays off until xboost_p takes three quarters of the tail, with inp about 40 mV above inn
xboost_diode excess excess vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the excess over the threshold
xboost_out first excess vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the excess pulls first down and unwinds the miller cap after a start-up overshoot; more than this undershoots at light load
.ends error_amp
