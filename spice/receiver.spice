.subckt receiver vrx vss ina inb r rb ck

* input coupling
xcapa ina gatea sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, the gates still see 0.7 of the line swing
xcapb inb gateb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, the gates still see 0.7 of the line swing
xresa gatea bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, high-pass corner near 50 mhz
xresb gateb bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, high-pass corner near 50 mhz

* self-biased amplifier
* gatea drives the output half, so amp falls and r rises when ina crosses above inb
xn1 bias gateb tailn vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ low threshold for headroom on 1.6 v
xp1 bias gateb tailp vrx sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ low threshold at its minimum length
xn2 amp gatea tailn vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ 0.18 mA at tt, 2.35 um spread the duty further under mismatch at ss_cold
xp2 amp gatea tailp vrx sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 0.18 mA at tt, 3.15 um spread the duty further under mismatch at ss_cold
xntail tailn bias vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ four times the pair, so the pair keeps its headroom
xptail tailp bias vrx vrx sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.35 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ six times the pair, so the pair keeps its headroom
xcbias vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 470 fF, holds the tails steady over a cycle
xctailp vss tailp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 250 fF, carries the pair's edge current
xctailn vrx tailn vrx vrx sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 250 fF, carries the pair's edge current
xload amp bias vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 17 kohm, limits the swing to about 1.2 v

* coupling to the first inverter
* the amplifier's output level rises with the line swing, which moved the duty by 6 points at ss_cold when
* coupled directly, so the first inverter is ac-coupled and set just above the bias level
xcapi amp first sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, four times the inverter's gate
xresi first bias vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, high-pass corner near 60 mhz
xpoffset first bias vrx vrx sky130_fd_pr__pfet_01v8_lvt w=1 l=2.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 ua at tt, lifts the inverter's input 50 mv above the bias level to centre the duty

* first inverter, on the amplifier's device types so that its trip point follows the bias level
xn3 mid first vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second inverter, about 10 fF
xp3 mid first vrx vrx sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with xn3, the ratio at which the duty holds over corners

* second inverter
xn4 pre mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the r driver's gate, about 25 fF
xp4 pre mid vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the r driver's gate, about 25 fF

* r driver
xn5 r pre vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two set-reset stages, a nand, a gate latch, the rb and ck stages and 10 ff of wire, full swing at ss_cold
xp5 r pre vrx vrx sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ two set-reset stages, a nand, a gate latch, the rb and ck stages and 10 ff of wire, full swing at ss_cold

* rb for the set-reset stages
xn6 rb r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a set stack, a nand, a gate latch and 10 ff of wire
xp6 rb r vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a set stack, a nand, a gate latch and 10 ff of wire, full swing under mismatch at ss_cold

* ck for the flip-flops, a copy of r buffered in two stages so that their load, which differs from
* receiver to receiver, stays off r and rb; the first stage keeps the load on r equal and light
xn7 cka r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ck stage only
xp7 cka r vrx vrx sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the ck stage only
xn9 ck cka vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ up to four flip-flops, at ph180 also the prescaler's input, and 10 to 20 ff of wire; full swing at ss_cold with four flip-flops and the prescaler (clock path bench), where 4 um left the low half too short for the flip-flops
xp9 ck cka vrx vrx sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ up to four flip-flops, at ph180 also the prescaler's input, and 10 to 20 ff of wire; full swing at ss_cold
.ends receiver
