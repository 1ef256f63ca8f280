* cross-coupled compensator pair with its a-to-b quench switch
.subckt comp_pair a b rail vss q wn=6 wp=16.2
* lvt devices, because at the trip point both standard devices sit near threshold on a 1.45 V rail
* wp/wn about 2.7 puts the trip point near the middle of the line swing
* wn 6 um gives a gm margin of 2.41 at ss_cold (comp_gm), above the 1.5 aimed for, at 10.6 mA quenched at tt
xna a b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa a b rail rail sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xnb b a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpb b a rail rail sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* quench: 4 um, so the 28 switches in parallel damp the line within a fraction of a nanosecond
* while adding only a few fF of drain to each line when open
xq a q b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comp_pair
