reg_loop: loop gain of both rail regulators, with the quenched compensator array and with light and full stand-in loads
.include spice/comp_array.spice

* stand-in for the quenched compensator array: self-biased low-threshold inverters, as a pair sits with its lines shorted
.subckt reg_loop_array_load rail vss wn=100
xn mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={wn/5} ad={0.145*wn} as={0.145*wn+1.45} pd={1.058*wn} ps={1.058*wn+10.58}
xp mid mid rail rail sky130_fd_pr__pfet_01v8_lvt w={2.7*wn} l=0.35 nf={wn/5} ad={0.3915*wn} as={0.3915*wn+3.915} pd={2.758*wn} ps={2.758*wn+27.58}
.ends reg_loop_array_load

* supply and references
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
ireference vdd iref {iref}
xbias vdd 0 iref nbias bias_gen

* each loop opens at a 0 V source between rail, which is low impedance, and sense, the divider input

* compensator rail, light load (about 5 mA at tt)
xcomp_light vdd 0 vref nbias rail_cl sense_cl good_cl regulator
vinject_cl sense_cl rail_cl dc 0 ac 0
xload_cl rail_cl 0 reg_loop_array_load wn=155

* compensator rail, full load (about 15 mA at tt)
xcomp_full vdd 0 vref nbias rail_cf sense_cf good_cf regulator
vinject_cf sense_cf rail_cf dc 0 ac 0
xload_cf1 rail_cf 0 reg_loop_array_load wn=235
xload_cf2 rail_cf 0 reg_loop_array_load wn=235

* compensator rail with the real array, quenched as while disabled, its footers at the preset
xcomp_array vdd 0 vref nbias rail_ca sense_ca good_ca regulator
vinject_ca sense_ca rail_ca dc 0 ac 0
xload_ca aq0 aq1 aq2 aq3 aq4 aq5 aq6 aq7 aq8 aq9 aq10 aq11 aq12 aq13 aq14 aq15 aq16 aq17 aq18 aq19 aq20 aq21 aq22 aq23 aq24 aq25 aq26 aq27 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15 bq16 bq17 bq18 bq19 bq20 bq21 bq22 bq23 bq24 bq25 bq26 bq27 rail_ca 0 vdd vdd vdd vdd fb_ca comp_array
xpreset_ca vdd 0 nbias fb_ca loop_preset

* the receiver rail's load is mostly switched capacitance, whose current hardly moves with the corner,
* so resistors stand in for it at the ends of its 2 to 8 mA range

* receiver rail, light load (2 mA)
xrx_light vdd 0 vref nbias rail_rl sense_rl good_rl regulator ltop=75.4 wmiller=57 wcap=1000 lzero=280
vinject_rl sense_rl rail_rl dc 0 ac 0
rload_rl rail_rl 0 800

* receiver rail, full load (8 mA)
xrx_full vdd 0 vref nbias rail_rf sense_rf good_rf regulator ltop=75.4 wmiller=57 wcap=1000 lzero=280
vinject_rf sense_rf rail_rf dc 0 ac 0
rload_rf rail_rf 0 200

.control
set num_threads=1
save v(rail_cl) v(sense_cl) v(rail_ca) v(sense_ca) v(rail_cf) v(sense_cf) v(rail_rl) v(sense_rl) v(rail_rf) v(sense_rf)
op
let rail_comp_light_v = v(rail_cl)
let rail_comp_array_v = v(rail_ca)
let rail_comp_full_v = v(rail_cf)
let rail_rx_light_v = v(rail_rl)
let rail_rx_full_v = v(rail_rf)
print rail_comp_light_v rail_comp_array_v rail_comp_full_v rail_rx_light_v rail_rx_full_v

* one injection at a time, so the shared reference and bias cannot couple the loops
* each result is kept in a variable because every ac run opens a new plot
alter @vinject_cl[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail_cl)/v(sense_cl)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_cl when magnitude=0 fall=1
meas ac phase_cl find phase at=ugf_cl
let margin = 180 + phase_cl
let ugf_mhz = ugf_cl/1e6
let gain_db = magnitude[0]
set pm_comp_light = "$&margin"
set ugf_comp_light = "$&ugf_mhz"
set gain_comp_light = "$&gain_db"
alter @vinject_cl[acmag] = 0

alter @vinject_ca[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail_ca)/v(sense_ca)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_ca when magnitude=0 fall=1
meas ac phase_ca find phase at=ugf_ca
let margin = 180 + phase_ca
let ugf_mhz = ugf_ca/1e6
let gain_db = magnitude[0]
set pm_comp_array = "$&margin"
set ugf_comp_array = "$&ugf_mhz"
set gain_comp_array = "$&gain_db"
alter @vinject_ca[acmag] = 0

alter @vinject_cf[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail_cf)/v(sense_cf)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_cf when magnitude=0 fall=1
meas ac phase_cf find phase at=ugf_cf
let margin = 180 + phase_cf
let ugf_mhz = ugf_cf/1e6
let gain_db = magnitude[0]
set pm_comp_full = "$&margin"
set ugf_comp_full = "$&ugf_mhz"
set gain_comp_full = "$&gain_db"
alter @vinject_cf[acmag] = 0

alter @vinject_rl[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail_rl)/v(sense_rl)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_rl when magnitude=0 fall=1
meas ac phase_rl find phase at=ugf_rl
let margin = 180 + phase_rl
let ugf_mhz = ugf_rl/1e6
let gain_db = magnitude[0]
set pm_rx_light = "$&margin"
set ugf_rx_light = "$&ugf_mhz"
set gain_rx_light = "$&gain_db"
alter @vinject_rl[acmag] = 0

alter @vinject_rf[acmag] = 1
ac dec 40 10 1g
let loop = -v(rail_rf)/v(sense_rf)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_rf when magnitude=0 fall=1
meas ac phase_rf find phase at=ugf_rf
let margin = 180 + phase_rf
let ugf_mhz = ugf_rf/1e6
let gain_db = magnitude[0]
set pm_rx_full = "$&margin"
set ugf_rx_full = "$&ugf_mhz"
set gain_rx_full = "$&gain_db"
alter @vinject_rf[acmag] = 0

* report
let pm_comp_light_deg = $pm_comp_light
let ugf_comp_light_mhz = $ugf_comp_light
let dc_gain_comp_light_db = $gain_comp_light
let pm_comp_array_deg = $pm_comp_array
let ugf_comp_array_mhz = $ugf_comp_array
let dc_gain_comp_array_db = $gain_comp_array
let pm_comp_full_deg = $pm_comp_full
let ugf_comp_full_mhz = $ugf_comp_full
let dc_gain_comp_full_db = $gain_comp_full
let pm_rx_light_deg = $pm_rx_light
let ugf_rx_light_mhz = $ugf_rx_light
let dc_gain_rx_light_db = $gain_rx_light
let pm_rx_full_deg = $pm_rx_full
let ugf_rx_full_mhz = $ugf_rx_full
let dc_gain_rx_full_db = $gain_rx_full

let pm_deg = pm_comp_light_deg
if pm_comp_array_deg < pm_deg
  let pm_deg = pm_comp_array_deg
end
if pm_comp_full_deg < pm_deg
  let pm_deg = pm_comp_full_deg
end
if pm_rx_light_deg < pm_deg
  let pm_deg = pm_rx_light_deg
end
if pm_rx_full_deg < pm_deg
  let pm_deg = pm_rx_full_deg
end

print pm_comp_light_deg pm_comp_array_deg pm_comp_full_deg pm_rx_light_deg pm_rx_full_deg
print ugf_comp_light_mhz ugf_comp_array_mhz ugf_comp_full_mhz ugf_rx_light_mhz ugf_rx_full_mhz
print dc_gain_comp_light_db dc_gain_comp_full_db dc_gain_rx_light_db dc_gain_rx_full_db
print pm_deg
.endc
.end
