* cross-coupled compensator pair with its footer and its a-to-b quench switch
.subckt comp_pair a b rail vss q fb wn=9.6 wp=25.92 wf=24
* lvt devices, because at the trip point both standard devices sit near threshold on a 1.45 V rail
* wp/wn about 2.7 puts the trip point near the middle of the line swing
* wn and wp are 1.6 times the first sizing (6 and 16.2 um), so that the lines reach the 1.15 V swing target
* at ss, 1.71 V, 100 C with the footer fully on
* each device is written as its drawn fingers, because the models bin on finger width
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

* footer 24 um: tail is common mode and loads no line at the line's frequency, so the footer can be wide
* and its on-resistance stays small against the pair's at ss, 1.71 V, 100 C
* eight 3 um fingers, drains on the four inner strips (0.33 um), sources on the three inner and the two end strips
.param wff = {wf/8}
xf1 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}
xf2 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf3 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf4 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf5 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf6 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf7 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.165*wff} pd={wff+0.33} ps={wff+0.33}
xf8 tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w={wff} l=0.15 ad={0.165*wff} as={0.31*wff} pd={wff+0.33} ps={2*wff+0.62}

* quench: 4 um, so the 28 switches in parallel damp the line within a fraction of a nanosecond
* while adding only a few fF of drain to each line when open
* low threshold, because the footer-limited array rests near 0.87 V, and a standard switch there let the
* 1.6 times wider pairs hold a 0.5 V oscillation with the shorts closed
xq a q b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comp_pair
