.subckt loop_preset vdd vss nbias preset

* replica of one footer finger as a diode
* the quenched footers sit at a lower drain voltage than the replica, so at its gate voltage they carry
* about 10 mA at tt, near the running need
xsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 uA
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 80 uA, which starts the lines within 90% of target at ff_hot
xrep replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.93 as=0.93 pd=6.62 ps=6.62 $ one drawn footer finger

* unity-gain buffer onto the footer gates
* low-threshold pmos input in weak inversion, because the preset sits near 0.8 V at ss_cold and 1.71 V
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 20 uA
xin1 d1 replica tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.63 pd=22.9 ps=28.6
xin2 preset preset tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.63 pd=22.9 ps=28.6
xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 preset d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loop_preset
