# run from the project's root (make layout)

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# one device cell of each kind, placed by its own origin
proc device {gencell params} {
    box values 0 0 0 0
    magic::gencell $gencell scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

load comp_pair -silent

# each nmos cell is two 2.4 um fingers that share the drain
# min_allc 0 puts both of its gate contacts on top, where they are merged below
set ncell [device sky130::sky130_fd_pr__nfet_01v8_lvt {w 2.4 l 0.15 nf 2 guard 0 topc 1 botc 0 min_allc 0}]
set pcell [device sky130::sky130_fd_pr__pfet_01v8_lvt {w 6.48 l 0.35 nf 2 guard 0 topc 0 botc 1}]
# the footer is one cell of eight 3 um fingers, its four inner strips the drain (tail)
set fcell [device sky130::sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.15 nf 8 guard 0 topc 1 botc 0 min_allc 0}]
# the quench switch stays one finger, so a and b each see one strip
set qcell [device sky130::sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]

# rows
# columns A B B A, so each half of the pair has its centroid on the axis
# the nmos diffusion spans -1.805 to 0.595 and the pmos 1.75 to 8.23, so the gate contacts meet at 0.87 and 1.43
set pitch 1.9
set columns [list [expr {-1.5 * $pitch}] a [expr {-0.5 * $pitch}] b [expr {0.5 * $pitch}] b [expr {1.5 * $pitch}] a]
set ny -0.45
set py 4.81
set fy -4.15
set qx 4.65
set qy 1.25

set index 0
foreach {x side} $columns {
    incr index
    place $ncell xn$side$index $x $ny
    place $pcell xp$side$index $x $py
}
place $fcell xf 0 $fy
place $qcell xq $qx $qy

# the quench gate contact alone is under the metal 1 minimum area
rect m1 [expr {$qx - 0.145}] 3.255 [expr {$qx + 0.145}] 3.6

# gate contacts
# the two nmos pads sit 0.15 um apart, under poly and li spacing, so they are merged
foreach {x side} $columns {
    rect poly [expr {$x - 0.075}] 0.705 [expr {$x + 0.075}] 1.035
    rect li [expr {$x - 0.075}] 0.785 [expr {$x + 0.075}] 0.955
    rect m1 [expr {$x - 0.095}] 0.755 [expr {$x + 0.095}] 0.985
    rect m1 [expr {$x - 0.165}] 1.315 [expr {$x + 0.165}] 1.545
    rect m1 [expr {$x - 0.18}] 0.74 [expr {$x + 0.18}] 1.56
}

# gates join the nearest drain bus of the other line
foreach {x side} $columns {
    if {$side eq "a"} {
        via1 $x 0.87
        rect m2 [expr {$x - 0.13}] 0.26 [expr {$x + 0.13}] 0.87
    } else {
        via1 $x 1.43
        rect m2 [expr {$x - 0.13}] 1.43 [expr {$x + 0.13}] 2.43
    }
}

# drains
foreach {x side} $columns {
    if {$side eq "a"} {
        via1 $x -0.67
        via1 $x 2.43
    } else {
        via1 $x 0.26
        via1 $x 4.83
    }
}
via1 [expr {$qx - 0.22}] -0.67
via1 [expr {$qx + 0.22}] 0.26
rect m2 -4.3 -0.85 [expr {$qx - 0.04}] -0.49
rect m2 -3.05 0.08 5.7 0.44
rect m2 -4.3 2.25 3.05 2.61
rect m2 -1.15 4.65 5.7 5.01

# straps joining each line's three buses
rect m2 -4.3 -0.85 -3.9 2.61
rect m2 5.3 0.08 5.7 5.01

# tail strip under the nmos row, fed by the pair's sources
rect m1 -3.445 -2.25 3.445 -1.95
foreach {x side} $columns {
    rect m1 [expr {$x - 0.595}] -2.0 [expr {$x - 0.365}] -1.805
    rect m1 [expr {$x + 0.365}] -2.0 [expr {$x + 0.595}] -1.805
}

# footer gate bar, merged like the pair's pads, out to the fb pad at the left edge
rect poly -1.845 -2.695 1.845 -2.365
rect li -1.845 -2.615 1.845 -2.445
rect m1 -1.825 -2.645 1.825 -2.415
rect m1 -4.3 -2.645 -1.825 -2.415
rect m1 -4.3 -2.73 -3.9 -2.33

# footer drains climb to the tail strip in metal 2, over the gate bar
foreach x {-1.44 -0.48 0.48 1.44} {
    via1 $x -3.0
    via1 $x -2.1
    rect m2 [expr {$x - 0.13}] -3.0 [expr {$x + 0.13}] -2.1
}

# substrate tap under the footer, which takes the footer's sources
rect psd -3.72 -6.46 5.12 -6.11
rect psc -3.6 -6.37 5.0 -6.2
rect li -3.68 -6.37 5.08 -6.2
rect mcon -3.6 -6.37 5.0 -6.2
rect m1 -3.66 -6.45 5.06 -6.12
foreach x {-1.92 -0.96 0 0.96 1.92} {
    rect m1 [expr {$x - 0.115}] -6.2 [expr {$x + 0.115}] -5.805
}

# well and its tap over the pmos row
rect nwell -3.9 1.25 3.9 9.07
rect nsd -3.72 8.54 3.72 8.89
rect nsc -3.6 8.63 3.6 8.8
rect li -3.68 8.63 3.68 8.8
rect mcon -3.6 8.63 3.6 8.8
rect m1 -3.66 8.55 3.66 8.88
foreach {x side} $columns {
    rect m1 [expr {$x - 0.755}] 8.23 [expr {$x - 0.525}] 8.57
    rect m1 [expr {$x + 0.525}] 8.23 [expr {$x + 0.755}] 8.57
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin a m2 -4.3 0.0 -3.9 0.4
pin b m2 5.3 2.4 5.7 2.8
pin rail m1 -0.2 8.55 0.2 8.88
pin vss m1 -0.2 -6.45 0.2 -6.12
pin q m1 [expr {$qx - 0.145}] 3.255 [expr {$qx + 0.145}] 3.485
pin fb m1 -4.3 -2.73 -3.9 -2.33

select top cell
gds write $out/comp_pair.gds
quit -noprompt
