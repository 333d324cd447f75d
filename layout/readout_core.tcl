# Readout core layout

# Draw in internal units of 5 nm, and give every place below in um
drc off
snap internal
proc at {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc place {cell name x y {orientation ""}} {
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [at $x] [at $y]
    } else {
        getcell $cell $orientation child 0 0 parent [at $x] [at $y]
    }
    identify $name
}

# Stack vias from metal1 up to the given metal, centred on x y
proc stack {x y top} {
    set layers {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set sizes {0.26 0.30 0.32}
    for {set level 0} {$level < $top - 1} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        rect [lindex $vias $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level 0} {$level < $top} {incr level} {
        rect [lindex $layers $level] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Place a via1 with metal1 run out vertically and metal2 run out sideways
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.13}] [expr {$x + 0.22}] [expr {$y + 0.13}]
}

# Run a metal1 stub down from a device terminal at top to the metal2 line centred on line
proc drop {x1 x2 line top} {
    rect m1 $x1 [expr {$line - 0.2}] $x2 $top
    via1 [expr {($x1 + $x2) / 2.0}] $line
}

# Run a metal1 stub up from a device terminal at bottom to the metal2 line centred on line
proc rise {x1 x2 bottom line} {
    rect m1 $x1 $bottom $x2 [expr {$line + 0.2}]
    via1 [expr {($x1 + $x2) / 2.0}] $line
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make
}

# Generate the devices
set hold_unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 17.5]
set sample [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1 botc 0 viagl 100]
set crowbar [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1 botc 0 viagb 100]
set equalizer [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.5 nf 1 botc 0 viagb 100]
set follower [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 16 l 1 nf 1 botc 0 viagl 100]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 16 l 0.35 nf 1 botc 0 viagl 100]

cellname create readout_core
load readout_core

# Core of 20 um pitch with its axis at x 10
set width 20.0
set axis 10.0

# Capacitor column, from the bottom: source_r, B A A B A B B A, source_s.
# A units hold_s, B units hold_r. Mirroring the B units puts each unit's bottom-plate strip between
# its own top plate and the other branch's strap, so the two hold nets never run side by side.
set pitch 18.7
set first_unit 12.0
set units {source_r B A A B A B B A source_s}
for {set k 0} {$k < 10} {incr k} {
    set y [expr {$first_unit + $k * $pitch}]
    set kind [lindex $units $k]
    if {$kind eq "B" || $kind eq "source_r"} {
        place $hold_unit XC$k [expr {$axis - 0.73}] $y h
    } else {
        place $hold_unit XC$k [expr {$axis + 0.73}] $y
    }
}
set top_unit [expr {$first_unit + 9 * $pitch}]

# Join the bottom plates into one vss sheet
rect m3 1.34 [expr {$first_unit - 8.95}] 18.66 [expr {$top_unit + 8.95}]

# Shield each gap between top plates with an m4 bar on the bottom-plate strips
for {set k 0} {$k < 9} {incr k} {
    set y [expr {$first_unit + $k * $pitch}]
    rect m4 1.36 [expr {$y + 9.1}] 18.64 [expr {$y + 9.6}]
    foreach j [list $k [expr {$k + 1}]] {
        set kind [lindex $units $j]
        set unit_y [expr {$first_unit + $j * $pitch}]
        if {$kind eq "B" || $kind eq "source_r"} {
            set strip_x 1.36
        } else {
            set strip_x 18.16
        }
        if {$j == $k} {
            rect m4 $strip_x [expr {$unit_y + 8.5}] [expr {$strip_x + 0.48}] [expr {$y + 9.6}]
        } else {
            rect m4 $strip_x [expr {$y + 9.1}] [expr {$strip_x + 0.48}] [expr {$unit_y - 8.5}]
        }
    }
}

# Bridge each hold unit to its strap at the core edge
set row_n 221.0
for {set k 1} {$k < 9} {incr k} {
    set y [expr {$first_unit + $k * $pitch}]
    if {[lindex $units $k] eq "A"} {
        rect m4 0.4 [expr {$y - 2}] 3.4 [expr {$y + 2}]
    } else {
        rect m4 16.6 [expr {$y - 2}] 19.6 [expr {$y + 2}]
    }
}

# Run the hold_s strap up the left edge and the hold_r strap up the right edge
rect m4 0.4 [expr {$first_unit + 2 * $pitch - 2}] 1.06 [expr {$row_n + 0.15}]
rect m4 18.94 [expr {$first_unit + 1 * $pitch - 2}] 19.6 [expr {$row_n + 0.15}]

# Row of followers and column switches, mirrored about the axis, each in its own n-well
set row_p 204.92
set follower_x 7.885
set switch_x 3.98
place $switch XSWITCH_S $switch_x $row_p
place $follower XFOLLOWER_S $follower_x $row_p
place $follower XFOLLOWER_R [expr {$width - $follower_x}] $row_p h
place $switch XSWITCH_R [expr {$width - $switch_x}] $row_p h

# Tie each n-well ring to the outer strip: the follower's to its source, the switch's to the bus
foreach y {-6 -2 2 6} {
    set y1 [expr {$row_p + $y - 0.2}]
    set y2 [expr {$row_p + $y + 0.2}]
    rect m1 6.555 $y1 7.355 $y2
    rect m1 2.975 $y1 3.775 $y2
    rect m1 12.645 $y1 13.445 $y2
    rect m1 16.225 $y1 17.025 $y2
}

# Row of sampling switches with the crowbar on the axis
set sample_x 7.3
place $sample XSAMPLE_S $sample_x $row_n
place $crowbar XCROWBAR $axis $row_n
place $sample XSAMPLE_R [expr {$width - $sample_x}] $row_n h

# Equalizer on the axis below the followers
set equalizer_y 193.0
place $equalizer XEQUALIZE $axis $equalizer_y

# Bottom band: vss bar, bus lines, source bars
rect m2 8.3 190.0 18.3 190.4
rect m2 0 191.0 $width 191.4
rect m2 0 191.8 $width 192.2
rect m2 4.1 192.6 9.745 193.0
rect m2 10.255 192.6 15.9 193.0

# Tie the vss bar and the middle vss line to the bottom-plate sheet
rect m3 17.6 [expr {$top_unit + 8.9}] 18.2 218.6
rect via2 17.75 190.05 18.05 190.35
rect via2 17.75 218.25 18.05 218.55

# Drains of both followers to vss
drop 8.415 8.645 190.2 [expr {$row_p - 8.0}]
drop 11.355 11.585 190.2 [expr {$row_p - 8.0}]

# Outer switch strips to their bus lines
drop 3.545 3.775 191.2 [expr {$row_p - 8.0}]
drop 16.225 16.455 192.0 [expr {$row_p - 8.0}]

# Inner switch strips and follower rings to the source bars
drop 4.185 4.415 192.8 [expr {$row_p - 8.0}]
drop 6.555 6.785 192.8 [expr {$row_p - 8.5}]
drop 15.585 15.815 192.8 [expr {$row_p - 8.0}]
drop 13.215 13.445 192.8 [expr {$row_p - 8.5}]

# Equalizer strips to the source bars, ring to vss, gate up to colsel_n
rect m1 9.475 192.67 9.735 192.93
via1 9.605 192.8
rect m1 10.265 192.67 10.525 192.93
via1 10.395 192.8
drop 9.85 10.15 190.2 [expr {$equalizer_y - 0.8}]
rise 9.85 10.15 [expr {$equalizer_y + 0.215}] 214.8

# Source capacitor of the signal follower, dropped from its top plate beside the column
rect m4 4.6 [expr {$top_unit + 8.5}] 5.4 194.2
rect m3 4.55 193.4 5.45 194.2
rect via3 4.84 193.64 5.16 193.96
rect via2 4.85 193.65 5.15 193.95
rect m2 4.55 192.6 5.45 194.2

# Source capacitor of the reset follower, dropped below the column and run up under the vss sheet
rect m4 14.3 0.6 15.0 [expr {$first_unit - 8.5}]
rect m3 14.2 0.6 15.1 1.6
rect via3 14.49 0.94 14.81 1.26
rect via2 14.5 0.95 14.8 1.25
rect m2 14.3 0.8 15.0 1.4
via1 14.65 1.1
rise 14.5 14.8 0.8 192.8

# Middle band: colsel_n and vss lines
rect m2 0 214.6 $width 215.0
rect m2 0 218.2 $width 218.6

# Switch gates to colsel_n
rise 3.83 4.13 [expr {$row_p + 8.0}] 214.8
rise 15.87 16.17 [expr {$row_p + 8.0}] 214.8

# Sampling-row rings to vss
drop 6.295 6.525 218.4 [expr {$row_n - 1.4}]
drop 13.475 13.705 218.4 [expr {$row_n - 1.4}]
drop 9.85 10.15 218.4 [expr {$row_n - 1.1}]

# Hold nodes: sampling switch to crowbar, down to the follower gate, up to the strap
rect m1 7.505 [expr {$row_n - 0.35}] 9.795 [expr {$row_n + 0.05}]
rect m1 7.505 [expr {$row_p + 8.1}] 7.735 [expr {$row_n - 1.0}]
stack 8.55 [expr {$row_n - 0.15}] 4
rect m4 0.4 [expr {$row_n - 0.45}] 8.75 [expr {$row_n + 0.15}]
rect m1 10.205 [expr {$row_n - 0.35}] 12.495 [expr {$row_n + 0.05}]
rect m1 12.265 [expr {$row_p + 8.1}] 12.495 [expr {$row_n - 1.0}]
stack 11.45 [expr {$row_n - 0.15}] 4
rect m4 11.25 [expr {$row_n - 0.45}] 19.6 [expr {$row_n + 0.15}]

# Top band: shs, cb and shr lines with their gate risers
rect m2 0 223.3 $width 223.7
rect m2 0 224.1 $width 224.5
rect m2 0 224.9 $width 225.3
rise 7.15 7.45 [expr {$row_n + 1.0}] 223.5
rise 9.85 10.15 [expr {$row_n + 0.5}] 224.3
rise 12.55 12.85 [expr {$row_n + 1.0}] 225.1

# Column line from the top edge to both outer sampling strips
rect m3 9.7 225.8 10.3 227.0
rect m3 6.83 225.8 13.17 226.4
rect m3 6.83 [expr {$row_n - 0.4}] 7.13 226.4
rect m3 12.87 [expr {$row_n - 0.4}] 13.17 226.4
foreach x {6.98 13.02} {
    rect m1 [expr {$x - 0.145}] [expr {$row_n - 0.3}] [expr {$x + 0.145}] [expr {$row_n - 0.01}]
    stack $x [expr {$row_n - 0.155}] 3
}

# Label the ports on metal at the core edge
port_label col m3 9.7 226.6 10.3 227.0
port_label shs m2 0 223.3 0.4 223.7
port_label shr m2 0 224.9 0.4 225.3
port_label cb m2 0 224.1 0.4 224.5
port_label colsel_n m2 0 214.6 0.4 215.0
port_label bus_s m2 0 191.0 0.4 191.4
port_label bus_r m2 0 191.8 0.4 192.2
port_label vss m2 0 218.2 0.4 218.6

# Write the layout
file mkdir build/layout
cd build/layout
gds write readout_core.gds
select top cell
puts "readout_core bounding box: [box values]"

# Report Magic's own rule check
drc on
drc check
drc catchup
set errors 0
foreach {reason boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "drc: [llength $boxes] x $reason at [lindex $boxes 0]"
}
puts "magic drc errors: $errors"
quit -noprompt
