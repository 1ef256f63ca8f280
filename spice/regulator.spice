.subckt regulator vdd vss vref nbias rail sense good wpass=1000 ltop=41.4 wcap=1000 wmiller=60 lzero=100 wfeed=22

* error amplifier and pass device
xamp vdd vss nbias feedback vref gate error_amp wmiller={wmiller} lzero={lzero}
xpass1 rail gate vdd vdd sky130_fd_pr__pfet_01v8 w={wpass/2} l=0.15 nf={wpass/20} ad={0.0725*wpass} as={0.0725*wpass+2.9} pd={0.5145*wpass} ps={0.5145*wpass+20.58} $ two halves of wpass in 10 um fingers; 1000 um carries 35 mA at ff_hot from 1.71 V with the gate 0.5 V above ground
xpass2 rail gate vdd vdd sky130_fd_pr__pfet_01v8 w={wpass/2} l=0.15 nf={wpass/20} ad={0.0725*wpass} as={0.0725*wpass+2.9} pd={0.5145*wpass} ps={0.5145*wpass+20.58} $ matches xpass1

* rail decoupling
xdecap vss rail vss vss sky130_fd_pr__nfet_01v8 w={wcap} l=20 nf={wcap/10} ad={0.145*wcap} as={0.145*wcap+2.9} pd={1.029*wcap} ps={1.029*wcap+20.58} m=64 $ 7.8 ff/um2, so wcap 1000 gives 10 nf; l 20 keeps the channel resistance near 0.1 ohm
* m reaches the kit's device (one instance with m=2 gives twice the capacitance of one), and the copies sharing one mismatch draw does not matter for a decoupling capacitor

* feedback divider
xtop sense threshold vss sky130_fd_pr__res_high_po w=0.69 l={ltop} $ 41.4 um sets 1.45 V; 73.3 um would set 1.60 V and 75.4 um sets 1.606 V
xwindow threshold feedback vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm puts the good threshold 4% below target at either rail; with the comparator's hysteresis good rises at 97% and falls at 95%
xbottom feedback vss vss sky130_fd_pr__res_high_po w=0.69 l=254 $ 120 kohm, 10 uA through the divider
xfeed sense feedback sky130_fd_pr__cap_mim_m3_1 w={wfeed} l={wfeed} $ about 1 pf; cancels the pole of the divider with the amplifier inputs and feeds the whole rail back above a few mhz

* rail-good comparator
xcmp_a na threshold cmp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the amplifier
xcmp_b nb vref cmp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcmp_a
xcmp_tail cmp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xcmp_da na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode half of the load; low threshold for headroom at ss_cold
xcmp_xa na nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the diode; the cross-coupling gives about 2% of rail hysteresis
xcmp_db nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcmp_da
xcmp_xb nb na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xcmp_xa
xcmp_ma decide na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the threshold side
xcmp_mb mirror nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference side
xcmp_nd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l for a clean mirror
xcmp_nm decide mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcmp_nd
xcmp_bleed decide nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 uA holds decide low while vdd is too low for the comparator to work
xcmp_hold decide vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff to ground outweighs the junctions that couple decide to vdd before nbias is up

* logic output
xinv_n1 decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down; long l limits crowbar while decide moves
xinv_p1 decide_b decide vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-threshold pull-up keeps decide_b at vdd while vdd is still below the standard thresholds
xinv_n2 good decide_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold holds good low from the start of the vdd ramp
xinv_p2 good decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a few gate loads
xgood_bleed good nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 uA against the coupling of the vdd ramp into good
xgood_hold good vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff keeps good low through the first half volt of a fast vdd ramp, where no device is on yet
.ends regulator
