* direction kick: a sink on b at section 10 fires, then a sink on a at section 3 a quarter-lap travel time later
* q is the quench net of the quarter that holds section 10, so the kick fires once those shorts have opened
.subckt kick vdd vss q a3 b10
xg q vss vss vdd vdd g sky130_fd_sc_hd__inv_16

* equal 1 mm met3 runs to both sink sites, each carrying the step
rwa g wa sky130_fd_pr__res_generic_m3 w=1 l=1000
rwb g wb sky130_fd_pr__res_generic_m3 w=1 l=1000
cwg g vss 100f
cwa wa vss 100f
cwb wb vss 100f

* sink on b at section 10, behind three fast stages
xdb1 wb vss vss vdd vdd db_n sky130_fd_sc_hd__inv_4
xdb2 db_n vss vss vdd vdd db1 sky130_fd_sc_hd__inv_4
xdb3 db1 vss vss vdd vdd db sky130_fd_sc_hd__inv_4
xsb db b10 vdd vss kick_site

* sink on a at section 3: the weak middle stage sets the quarter-lap delay (35 ps at tt, 53 ps at ss_cold)
xda1 wa vss vss vdd vdd da1 sky130_fd_sc_hd__inv_4
xda2 da1 vss vss vdd vdd da2 sky130_fd_sc_hd__inv_1
xda3 da2 vss vss vdd vdd da sky130_fd_sc_hd__inv_4
xsa da a3 vdd vss kick_site
.ends kick

.subckt kick_site step line vdd vss
* one-shot on the falling edge of step, about a third of a period wide at tt
* a pulse of width 1/(3f) has a spectral null at the third harmonic, which the ring could otherwise take up
xi step vss vss vdd vdd step_n sky130_fd_sc_hd__inv_2
xo1 step vss vss vdd vdd o1 sky130_fd_sc_hd__inv_1
xo2 o1 vss vss vdd vdd o2 sky130_fd_sc_hd__inv_1
xo3 o2 vss vss vdd vdd o3 sky130_fd_sc_hd__inv_1
xo4 o3 vss vss vdd vdd o4 sky130_fd_sc_hd__inv_1
xo5 o4 vss vss vdd vdd o5 sky130_fd_sc_hd__inv_1
xo6 o5 vss vss vdd vdd o6 sky130_fd_sc_hd__inv_1
xon step_n o6 vss vss vdd vdd shot_n sky130_fd_sc_hd__nand2_1
* a weak gate driver keeps the sink current edges soft
xos shot_n vss vss vdd vdd shot sky130_fd_sc_hd__inv_1
* 4 um draws about 2 mA from a line resting near 0.77 V
xs line shot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kick_site
