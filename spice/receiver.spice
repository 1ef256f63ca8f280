.subckt receiver vrx vss ina inb out

* input coupling
xcapa ina gatea sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 ff, five times the gate load so the swing survives
xcapb inb gateb sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 ff, five times the gate load so the swing survives
xresa gatea bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, high-pass corner near 35 mhz
xresb gateb bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, high-pass corner near 35 mhz

* self-biased amplifier
xn1 bias gatea tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold for headroom on 1.6 v
xp1 bias gatea tailp vrx sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold at its minimum length
xn2 amp gateb tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold for headroom on 1.6 v
xp2 amp gateb tailp vrx sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold at its minimum length
xntail tailn bias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the pair, stays near triode
xptail tailp bias vrx vrx sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the pair, stays near triode
xcbias vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 470 ff, holds the tails steady over a cycle
xload amp bias vss sky130_fd_pr__res_high_po w=0.69 l=3 $ 1.9 kohm, limits the swing about the bias level

* first inverter uses the amplifier's device types so that its trip point follows the bias level
xn3 mid amp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xp3, puts the trip point at the amplifier's bias level
xp3 mid amp vrx vrx sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ receiver duty 52 to 56% at ss_cold and 49 to 54% at ss with low passives on a 1.56 v rail, 46 to 48% at tt and ff_hot; 3.8 um gave 61 to 64% at ss_cold

* second inverter cancels the first one's rise and fall skew across corners
xn4 buf mid vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives the buffer only, so its edges stay sharp at ss_cold
xp4 buf mid vrx vrx sky130_fd_pr__pfet_01v8 w=8.3 l=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18 $ drives the buffer only, so its edges stay sharp at ss_cold

* buffer for the clock path's load of a synchroniser, three flip-flops, the gate and its open copy, about 100 ff
xn5 buf2 buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the last stage
xp5 buf2 buf vrx vrx sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=15.58 ps=15.58 $ a third of the last stage
xn6 out buf2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full swing into 100 ff at ss_cold, where the old single stage reached only 1.44 v
xp6 out buf2 vrx vrx sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ full swing into 100 ff at ss_cold
.ends receiver
