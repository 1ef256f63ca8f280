.subckt clock_path vdd rx seq gate drv vss a0 b0 a14 b14 open en_late good busy ck180 ph0 ph90 ph180 ph270
* receivers, two at each tap with swapped inputs so that a and b see equal loads
xrx0 rx vss a0 b0 r0 rb0 ck0 receiver
xrx180 rx vss b0 a0 r180 rb180 ck180 receiver
xrx90 rx vss a14 b14 r90 rb90 ck90 receiver
xrx270 rx vss b14 a14 r270 rb270 ck270 receiver

* Gate enables. open is synchronised on ph180 and handed to the flip-flops of ph0, ph90, ph180 and ph270 in
* turn, a cycle and a quarter a hand-off, through each flip-flop's delayed output. Each phase's flip-flops
* are clocked by the preceding phase's rising edge (ph0's by ck270, ph90's by ck0, and so on), a quarter
* period ahead of its own. The phases are then held back three, two and one further cycles (ph0, ph90,
* ph180), so the gates open in phase order within one cycle and shut the same way. Each phase's last
* flip-flop feeds its gate latch, which passes the enable only while that phase's receiver is low; the
* flip-flop's output settles 0.2 to 0.5 of a period after the phase's own rising edge, while the latch
* still holds, so the latch has the whole low half to raise the enable before the next set window.

* Entry. Once synced has opened, the entry is held open until b270 has opened too, so that a disable
* landing as the gates open still sends a run of open at least as long as the chain, and the gates all
* open and then all shut in order. hold and synced both move just after a rising edge of r180, a cycle
* ahead of the next sample.
xhold_n1 hold synced vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of synced and shut270_b into the two gates of the entry nor, with a cycle to settle
xhold_n2 hold shut270_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of synced and shut270_b
xhold_p1 xh1 synced seq seq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xhold_p2 hold shut270_b xh1 seq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xopen_n shut open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level from the sequencer
xhopen_n shut hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of open and hold
xopen_p xo1 open seq seq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series; the sequencer's vdd level keeps it off
xhopen_p shut hold xo1 seq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xclear_n clear en_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static level for the four gate latches
xclear_p clear en_late seq seq sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ static level; en_late at vdd reaches gates only

xsync1 seq vss ck180 shut en_late sync sync_b sync_d gate_flop strength=0.7
xsync2 seq vss ck180 sync en_late synced synced_b synced_d gate_flop
xb0 seq vss ck270 synced_d en_late shut0 shut0_b shut0_d gate_flop
xb90 seq vss ck0 shut0_d en_late shut90 shut90_b shut90_d gate_flop
xb180 seq vss ck90 shut90_d en_late shut180 shut180_b shut180_d gate_flop
xb270 seq vss ck180 shut180_d en_late shut270 shut270_b shut270_d gate_flop

xd0a seq vss ck270 shut0 en_late d0a d0a_b d0a_d gate_flop strength=0.7
xd0b seq vss ck270 d0a en_late d0b d0b_b d0b_d gate_flop strength=0.7
xd0c seq vss ck270 d0b en_late d0c d0c_b d0c_d gate_flop

xd90a seq vss ck0 shut90 en_late d90a d90a_b d90a_d gate_flop strength=0.7
xd90b seq vss ck0 d90a en_late d90b d90b_b d90b_d gate_flop

xd180 seq vss ck90 shut180 en_late d180 d180_b d180_d gate_flop

xe0 seq vss r0 rb0 d0c clear en0 gate_enable
xe90 seq vss r90 rb90 d90b clear en90 gate_enable
xe180 seq vss r180 rb180 d180 clear en180 gate_enable
xe270 seq vss r270 rb270 shut270 clear en270 gate_enable

* Busy rises as synced opens, before any gate input can, and falls a cycle after the last gate has shut,
* letting quench control take the late enable down. The held entry keeps synced open until idle has
* fallen, so busy has no gap between the two.
xidle seq vss ck180 shut270 en_late idle idle_b idle_d gate_flop strength=0.7
xbusy_n1 busy synced xb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of synced and idle, two in series into quench control's input and 40 ff of route
xbusy_n2 xb1 idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xbusy_p1 busy synced seq seq sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ raises busy into 40 ff of route
xbusy_p2 busy idle seq seq sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ raises busy into 40 ff of route

* set-reset stages: set by the own phase and reset by the complementary one
xgate0 gate vss r0 rb90 r180 rb270 en0 en_late drive0 clock_gate
xgate90 gate vss r90 rb180 r270 rb0 en90 en_late drive90 clock_gate
xgate180 gate vss r180 rb270 r0 rb90 en180 en_late drive180 clock_gate
xgate270 gate vss r270 rb0 r90 rb180 en270 en_late drive270 clock_gate

* output drivers, the final stages on vdd
xdrv0 vdd drv vss drive0 good ph0 out_driver
xdrv90 vdd drv vss drive90 good ph90 out_driver
xdrv180 vdd drv vss drive180 good ph180 out_driver
xdrv270 vdd drv vss drive270 good ph270 out_driver

* estimated wire loads of the routes between blocks
cw_r0 r0 vss 10f
cw_r90 r90 vss 10f
cw_r180 r180 vss 10f
cw_r270 r270 vss 10f
cw_rb0 rb0 vss 10f
cw_rb90 rb90 vss 10f
cw_rb180 rb180 vss 10f
cw_rb270 rb270 vss 10f
cw_ck90 ck90 vss 10f
cw_ck0 ck0 vss 10f
cw_synced synced_d vss 10f
cw_ck270 ck270 vss 10f
cw_shut0 shut0_d vss 10f
cw_shut90 shut90_d vss 10f
cw_shut180 shut180_d vss 10f
cw_shut shut vss 10f
cw_clear clear vss 20f
cw_drive0 drive0 vss 5f
cw_drive90 drive90 vss 5f
cw_drive180 drive180 vss 5f
cw_drive270 drive270 vss 5f
.ends clock_path
