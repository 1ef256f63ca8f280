.subckt clock_gate vrx vss ck d clr_n gck

* clock inverse
xnck ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch clock gates only
xpck ckb ck vrx vrx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the latch clock gates only

* gate latch, a clocked inverter open while ck is low
xpa1 ax d vrx vrx sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ series pull-up, ck next to the output
xpa2 held ck ax vrx sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ series pull-up, ck next to the output
xna1 held ckb ay vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, low threshold for speed
xna2 ay d az vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, low threshold for speed
xna3 az clr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series, breaks the pull-down during clear
xpclear held clr_n vrx vrx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear holds held high, the gate shut
xnqa qa held vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latched d for the and gate
xpqa qa held vrx vrx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ latched d for the and gate
xpka1 kax qa vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while ck is high
xpka2 held ckb kax vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while ck is high
xnka1 held ck kay vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while ck is high
xnka2 kay qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, on while ck is high

* and gate, ck on the output side of the stack
xnand1 gb ck mid vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ series pair
xnand2 mid qa vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ series pair
xpand1 gb ck vrx vrx sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ sets the falling edge of gck; at 2.75 um gck stopped reaching ground at ss with low passives, where the receivers' low phase is short
xpand2 gb qa vrx vrx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds gb high while the gate is shut
xngck gck gb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives a pulse generator of the output driver and its route
xpgck gck gb vrx vrx sky130_fd_pr__pfet_01v8 w=8.3 l=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ drives a pulse generator of the output driver and its route

.ends clock_gate
