.subckt loop_amp vdd vss nbias swing ref ref90 q preset fb

* integrator: transconductor into the footer gates
* swing falls as the lines' swing grows, so swing under ref pulls fb down
* the detector passes only about a third of a footer-gate step back to swing, so the pair runs
* undegenerated at 200 uA to keep the loop's time constant near 10 ns
xin1 d1 swing s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xin2 fb ref s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ standard threshold keeps s low, so the pair stays saturated with fb down at 0.65 V (ff_hot)
xt1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 100 uA
xt2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.38 pd=45.8 ps=50.38
xl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ low threshold and wide, for headroom above fb, which reached 1.0 V at ss_hot and still rose
xl2 fb d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* tails steered, never switched off
* switching them would kick nbias through their gate capacitance, and with it every current of the macro
xe1 s run t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few tens of mV at 100 uA, so the tail stays saturated
xe2 s run t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 vdd idle t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the tail's 100 uA from vdd while held
xd2 vdd idle t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge from the preset whenever the integrator is not running, from power-up on
xpass_n preset idle fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm against the footer gates' 2.7 pf, far faster than the preset's own buffer
xpass_p preset run fb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release at 90% of the target swing
* c2 falls once swing drops under ref90
xc1 c1 swing cs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 c2 ref90 cs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct cs nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 uA
xcl1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci c2 vss vss vdd vdd reached sky130_fd_sc_hd__inv_1

* or after a time-out, for a corner where the preset cannot reach 90%
* the weak pull-up times out about 5 ns after the shorts open, after the wave has grown at every corner; q resets it at once
xtp slow q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn slow q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtc vss slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 pf
xti slow vss vss vdd vdd late_n sky130_fd_sc_hd__inv_1
xto late_n vss vss vdd vdd late sky130_fd_sc_hd__inv_1

* set-reset latch, reset while the shorts are closed
xhold reached late run vss vss vdd vdd hold sky130_fd_sc_hd__nor3_1
xrun q hold vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
xidle run vss vss vdd vdd idle sky130_fd_sc_hd__inv_1
.ends loop_amp
