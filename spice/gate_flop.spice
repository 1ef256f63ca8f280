* True single-phase flip-flop with its input inverted ahead of the clocked stages, so the last clocked
* stage drives q directly and clock to q is two stages for a rising q and one for a falling q. The second
* stage toggles every cycle only while q is high, so the flip-flops store shut, set while the late enable is
* low, and an open gate costs no switching here. d sits on gates only, so a vdd-level d reaches no junction.
.subckt gate_flop vrx vss ck d set_n q qb qd strength=1

* input inverter
xnin db d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off the clock path, sets up the first stage
xpin db d vrx vrx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off the clock path, sets up the first stage

* first stage, n1 follows d while ck is low
xp1 x1 db vrx vrx sky130_fd_pr__pfet_01v8 w={4*strength} l=0.15 ad={1.16*strength} as={1.16*strength} pd={2*(4*strength+0.29)} ps={2*(4*strength+0.29)} $ series pull-up, raises n1 within the low half of ck at ss_cold; 2.5 um missed the hand-off there
xp2 n1 ck x1 vrx sky130_fd_pr__pfet_01v8 w={4*strength} l=0.15 ad={1.16*strength} as={1.16*strength} pd={2*(4*strength+0.29)} ps={2*(4*strength+0.29)} $ series pull-up
xn1 n1 db x3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pull-down, free to act while ck is high; two in series as strong as one of 0.65 um
xnset x3 set_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ cuts the pull-down while set, so the set wins whatever d and ck do
xpset1 n1 set_n vrx vrx sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ set holds n1 high against nothing

* second stage, precharged while ck is low
xp3 n2 ck vrx vrx sky130_fd_pr__pfet_01v8 w={5*strength} l=0.15 ad={1.45*strength} as={1.45*strength} pd={2*(5*strength+0.29)} ps={2*(5*strength+0.29)} $ precharge of xp4, xn5 and the drains, about 20 ff, within the low half of ck; at ss with low passives, where the ring runs at 3.26 ghz, 2 um left n2 near 0.8 v as ck rose and the flip-flops missed cycles
xn2 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w={3*strength} l=0.15 ad={0.87*strength} as={0.87*strength} pd={2*(3*strength+0.29)} ps={2*(3*strength+0.29)} $ two in series, faster than the output stack so q does not dip at the edge
xn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w={3*strength} l=0.15 ad={0.87*strength} as={0.87*strength} pd={2*(3*strength+0.29)} ps={2*(3*strength+0.29)} $ two in series

* output stage
xp4 q n2 vrx vrx sky130_fd_pr__pfet_01v8 w={5*strength} l=0.15 ad={1.45*strength} as={1.45*strength} pd={2*(5*strength+0.29)} ps={2*(5*strength+0.29)} $ raises q into a flip-flop input or a gate latch input, the qb inverter and 10 ff of wire
xn4 q ck x4 vss sky130_fd_pr__nfet_01v8 w={2*strength} l=0.15 ad={0.58*strength} as={0.58*strength} pd={2*(2*strength+0.29)} ps={2*(2*strength+0.29)} $ two in series, lowers q
xn5 x4 n2 vss vss sky130_fd_pr__nfet_01v8 w={2*strength} l=0.15 ad={0.58*strength} as={0.58*strength} pd={2*(2*strength+0.29)} ps={2*(2*strength+0.29)} $ two in series
xpset3 q set_n vrx vrx sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ set holds q high without a clock

* qd, a quarter period later than q, goes to the next phase, whose edge comes that quarter period after
* this one, so qd must not reach it before that edge
xnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the qd stage, and at b270 the entry hold gate; sized for the 40 ff busy route it once drove, and kept because with the qd stage it sets every hand-off's delay
xpb qb q vrx vrx sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the qd stage, and at b270 the entry hold gate; sized for the 40 ff busy route it once drove, and kept because with the qd stage it sets every hand-off's delay
xnd qd qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flip-flop input and 10 ff of wire
xpd qd qb vrx vrx sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives one flip-flop input and 10 ff of wire
.ends gate_flop
