yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/synth
file mkdir $build

# Every other cell of the library is marked dont_use, so the mapped netlist
# and the cell list of the transistor-level benches stay the same from run to run.
set allowed {
  sky130_fd_sc_hd__dfrtp_1
  sky130_fd_sc_hd__inv_1
  sky130_fd_sc_hd__buf_2
  sky130_fd_sc_hd__nand2_1
  sky130_fd_sc_hd__nor2_1
  sky130_fd_sc_hd__and2_1
  sky130_fd_sc_hd__xor2_1
  sky130_fd_sc_hd__xnor2_1
  sky130_fd_sc_hd__a21oi_1
  sky130_fd_sc_hd__o21ai_1
  sky130_fd_sc_hd__conb_1
}

set handle [open $liberty r]
set text [read $handle]
close $handle

set found {}
set dont_use {}
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
  if {[lsearch -exact $allowed $name] < 0} {
    lappend dont_use -dont_use $name
  } else {
    lappend found $name
  }
}
foreach name $allowed {
  if {[lsearch -exact $found $name] < 0} {
    error "allowed cell $name is not in $liberty"
  }
}

# elaborate
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# map to kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# ties and output buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $build/sequencer.json
write_verilog -noattr $build/sequencer.v
