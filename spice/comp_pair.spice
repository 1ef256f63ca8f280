* cross-coupled compensator pair with its a-to-b quench switch
.subckt comp_pair a b rail vss q fb wn=6 wp=16.2 wf=8
* lvt devices, because at the trip point both standard devices sit near threshold on a 1.45 V rail
* wp/wn about 2.7 puts the trip point near the middle of the line swing
* wn 6 um, as four 1.5 um fingers, gives a gm margin of 2.11 at ss_cold on the schematic and 2.01 drawn (comp_gm), above the 1.5 aimed for
* the 28 pairs draw 9.7 mA quenched at tt (comp_pair_gm)
* each device is written as its four drawn fingers, because the models bin on finger width
* and four 1.5 um fingers give about 14% less gm at ss_cold than one 6 um device
* two fingers share each drain strip (nmos 0.33 um, pmos 0.29 um), and the sources are end strips (0.31 um, 0.29 um)
.param wnf = {wn/4}
.param wpf = {wp/4}
xna1 a b tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xna2 a b tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xna3 a b tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xna4 a b tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xpa1 a b rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpa2 a b rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpa3 a b rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpa4 a b rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xnb1 b a tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xnb2 b a tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xnb3 b a tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xnb4 b a tail vss sky130_fd_pr__nfet_01v8_lvt w={wnf} l=0.15 ad={0.165*wnf} as={0.31*wnf} pd={wnf+0.33} ps={2*wnf+0.62}
xpb1 b a rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpb2 b a rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpb3 b a rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}
xpb4 b a rail rail sky130_fd_pr__pfet_01v8_lvt w={wpf} l=0.35 ad={0.145*wpf} as={0.29*wpf} pd={wpf+0.29} ps={2*wpf+0.58}

* footer
.param wff = {wf/4}
xf1 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}
xf2 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}
xf3 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}
xf4 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}

* quench: 4 um, so the 28 switches in parallel damp the line within a fraction of a nanosecond
* while adding only a few fF of drain to each line when open
xq a q b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comp_pair
