.subckt bias_gen vdd vss iref nbias

* reference diode
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two 2 um units, 5 uA each at 10 uA; long l for mirror matching

* gate filter
xfilter iref nbias vss sky130_fd_pr__res_high_po w=0.69 l=40 $ about 20 kohm; with the decap below, about 30 ns
xdecap vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ about 1.5 pf holds nbias against supply steps coupled through the mirrors
.ends bias_gen
