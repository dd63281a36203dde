# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/array.tcl
# draws the cell array of circuits/array.spice and writes build/layout/array.gds

# device sizes as in the schematic: total width, length, fingers
set size(segment) {5.25 4.25 1}
set size(cascode) {16 0.5 4}
set size(switch)  {10 0.15 4}
set size(xien) {0.65 0.15 1}
set size(xiep) {1.3 0.15 1}
set size(xidn) {0.65 0.15 1}
set size(xidp) {1.3 0.15 1}
set size(xwq1) {1 0.15 1}
set size(xwq2) {1 0.15 1}
set size(xwb1) {1 0.15 1}
set size(xwb2) {1 0.15 1}
set size(xuq1) {1.3 0.15 1}
set size(xuq2) {1.3 0.15 1}
set size(xub1) {1.3 0.15 1}
set size(xub2) {1.3 0.15 1}
set size(xcqn) {0.42 0.15 1}
set size(xcqp) {0.42 0.3 1}
set size(xcbn) {0.42 0.15 1}
set size(xcbp) {0.42 0.3 1}
set size(xdpp) {2 0.15 1}
set size(xdpk) {2.8 0.15 1}
set size(xdpn) {0.42 1 1}
set size(xdpr) {0.42 0.15 1}
set size(xdnp) {2 0.15 1}
set size(xdnk) {2.8 0.15 1}
set size(xdnn) {0.42 1 1}
set size(xdnr) {0.42 0.15 1}

# floor plan, um
set matrix_pitch_x 8.0
set matrix_gap_y 2.6
set slot_first 1.05
set slot_pitch 2.4
set track_pitch 0.5
set rail_pitch 0.6
set fan_pitch 0.8
set switch_offset 3.8
set slice_pitch [expr {2 * ($slot_first + 11.4 * $slot_pitch) + 3.0}]

set root [pwd]
file mkdir build/layout
cd build/layout
units internal
snap internal
drc off
cellname rename (UNNAMED) array
load array

# geometry helpers, um in and internal units (5 nm) to magic

proc iu {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.32 0.32
    pad metal2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.38 0.38
    pad metal3 $x $y 0.38 0.38
    pad via2 $x $y 0.28 0.28
}

proc hwire {layer y x1 x2 width} {
    rect $layer [expr {$x1 - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {$x2 + $width / 2.0}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y1 - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {$y2 + $width / 2.0}]
}

proc port_label {name layer x y index} {
    pad $layer $x $y 0.3 0.3
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values [iu [expr {$x - 0.05}]] [iu [expr {$y - 0.05}]] [iu [expr {$x + 0.05}]] [iu [expr {$y + 0.05}]]
    label $name c $layer
}

# rectangles of one layer in a generated device, in um about its origin
proc mag_rects {file layers} {
    set scale 0.01
    set found {}
    set take 0
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set take [expr {[lsearch $layers $layer] >= 0}]
            continue
        }
        if {$take && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return [lsort -real -index 0 $found]
}

# one kit device centred at (x, y); mirror flips it left to right.
# Returns a dict of its metal1 pins in um, in the order of the unflipped cell:
# strips, gates and taps as (x y1 y2 width), and the bounding box.
set placed {}
proc device {kind name w l nf x y mirror args} {
    global placed
    set generator [dict get {nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8} $kind]
    if {[lsearch $placed $name] >= 0} { error "device $name drawn twice" }
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    eval magic::gencell sky130::$generator $name w [expr {double($w) / $nf}] l $l nf $nf $args
    select cell $name
    if {[llength [what -list]] == 0} { error "device $name not drawn" }
    lassign [instance list abutment] x1 y1 x2 y2
    move w [expr {($x2 - $x1) / 2}]
    move s [expr {($y2 - $y1) / 2}]
    if {$mirror} { sideways }
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    if {[iu $x] * 2 != $x1 + $x2 || [iu $y] * 2 != $y1 + $y2} { error "device $name is not at $x $y: $x1 $y1 $x2 $y2" }
    set def [instance list celldef]
    select clear
    lappend placed $name
    if {![file exists $def.mag]} { writeall force $def }

    set sign [expr {$mirror ? -1 : 1}]
    set pins [dict create box [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]]
    foreach {key layers mx my} {strips {ndiffc pdiffc} 0.03 0.06 gates {polycont} 0.06 0.03 taps {psubdiffcont nsubdiffcont} 0.03 0.06} {
        set list {}
        foreach r [mag_rects $def.mag $layers] {
            lassign $r a b c d
            lappend list [list [expr {$x + $sign * ($a + $c) / 2.0}] [expr {$y + $b - $my}] [expr {$y + $d + $my}] [expr {$c - $a + 2 * $mx}]]
        }
        dict set pins $key $list
    }
    set wells {}
    foreach r [mag_rects $def.mag {nwell}] {
        lassign $r a b c d
        lappend wells [list [expr {$x + $sign * $a}] [expr {$y + $b}] [expr {$x + $sign * $c}] [expr {$y + $d}]]
    }
    dict set pins wells $wells
    return $pins
}

# pin on metal1 to a horizontal track, with a via at the track
proc drop {pin y} {
    lassign $pin x y1 y2 width
    set mid [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x - $width / 2.0}] $mid [expr {$x + $width / 2.0}] $y
    via1 $x $y
}

# a stub no wider than 2 um, so that two gate bars and a rail never make wide metal
proc extend {pin y} {
    lassign $pin x y1 y2 width
    set width [expr {min($width, 2.0)}]
    set mid [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x - $width / 2.0}] $mid [expr {$x + $width / 2.0}] $y
}

proc ptap_rail {y x1 x2} {
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# tracks: record the x of every connection, draw each track once at the end
proc use_track {key x} {
    global track_x
    lappend track_x($key) $x
}

# latch devices, slot 0 next to the slice centre, with room around the long
# driver pull-downs; the left side is the mirror image of the right one
#   side slot name kind drain gate source body
set latch_plan {
    -1 0    xdpp pfet gp qb vhi vhi
    -1 1    xdpk pfet gp gn vhi vhi
    -1 2.2  xdpn nfet gp qb rp vss
    -1 3.4  xdpr nfet rp gn vss vss
    -1 4.4  xcbp pfet qb q vdd vdd
    -1 5.4  xcbn nfet qb q vss vss
    -1 6.4  xub1 pfet qb d ub vdd
    -1 7.4  xub2 pfet ub clk vdd vdd
    -1 8.4  xwb1 nfet qb d wb vss
    -1 9.4  xwb2 nfet wb en vss vss
    -1 10.4 xidp pfet db d vdd vdd
    -1 11.4 xidn nfet db d vss vss
     1 0    xdnp pfet gn q vhi vhi
     1 1    xdnk pfet gn gp vhi vhi
     1 2.2  xdnn nfet gn q rn vss
     1 3.4  xdnr nfet rn gp vss vss
     1 4.4  xcqp pfet q qb vdd vdd
     1 5.4  xcqn nfet q qb vss vss
     1 6.4  xuq1 pfet q db uq vdd
     1 7.4  xuq2 pfet uq clk vdd vdd
     1 8.4  xwq1 nfet q db wq vss
     1 9.4  xwq2 nfet wq en vss vss
     1 10.4 xiep pfet en clk vdd vdd
     1 11.4 xien nfet en clk vss vss
}
set rail_nets {vss vdd vhi}

# tracks above the row: own nets of each half, then the rails
set sd_slot {qb 0 q 0 db 0 en 0 rp 0 rn 0 gp 1 gn 1 ub 1 uq 1 wb 1 wq 1}
set rail_slot {vss 0 vdd 1 vhi 2}

# tracks below the row. q and qb swap tracks at the slice centre, and so
# do gp and gn, so that each pair stays mirror images; the clock rail
# between q and qb keeps their coupling low. A vss shield in slot 6 keeps
# db, which moves while the latch holds, off the switch gates.
#   net half slot
set gate_plan {
    q right 0  q left 2  qb left 0  qb right 2
    clk left 1  clk right 1
    en left 3  en right 3
    d left 4  d right 4
    db left 5  db right 5
    gn left 7  gn right 8  gp right 7  gp left 8
}

# drain tracks to gate tracks at half slots
#   net side slot
set cross_plan {gp -1 0.5 gn 1 0.5 qb -1 3.9 q 1 3.9 db -1 9.9 en 1 9.9}

set units {0 1 2 3 4 5 6 7}
foreach u $units {
    set centre($u) [expr {($u - 3.5) * $slice_pitch}]
}
set row_left [expr {$centre(0) - $slice_pitch / 2.0 + 0.5}]
set row_right [expr {$centre(7) + $slice_pitch / 2.0 - 0.5}]

# latch row at y = 0
set latch_top -1e9
set latch_bottom 1e9
foreach u $units {
    foreach {side slot name kind drain gate source body} $latch_plan {
        lassign $size($name) w l nf
        set x [expr {$centre($u) + $side * ($slot_first + $slot * $slot_pitch)}]
        set pins [device $kind xl${u}_$name $w $l $nf $x 0 [expr {$side < 0}] \
            guard 1 topc 0 botc 1 viagl 100 viagr 0 viagt 0 viagb 0]
        set latch_pins($u,$name) $pins
        lassign [dict get $pins box] x1 y1 x2 y2
        set latch_top [expr {max($latch_top, $y2)}]
        set latch_bottom [expr {min($latch_bottom, $y1)}]
    }
}

foreach {net slot} $sd_slot {
    set sd_y($net) [expr {$latch_top + 0.6 + $slot * $track_pitch}]
}
foreach {net slot} $rail_slot {
    set sd_y($net) [expr {$latch_top + 0.6 + $track_pitch + ($slot + 1) * $rail_pitch}]
}
foreach {net half slot} $gate_plan {
    set gate_y($net,$half) [expr {$latch_bottom - 0.6 - $slot * $track_pitch}]
}

foreach u $units {
    foreach {side slot name kind drain gate source body} $latch_plan {
        set pins $latch_pins($u,$name)
        set half [expr {$side < 0 ? "left" : "right"}]
        foreach pin [lrange [dict get $pins strips] 0 1] net [list $source $drain] {
            drop $pin $sd_y($net)
            use_track sd,$u,$half,$net [lindex $pin 0]
        }
        set pin [lindex [dict get $pins taps] 0]
        drop $pin $sd_y($body)
        use_track sd,$u,$half,$body [lindex $pin 0]
        set pin [lindex [dict get $pins gates] 0]
        drop $pin $gate_y($gate,$half)
        use_track gate,$u,$half,$gate [lindex $pin 0]
    }
    foreach {net side slot} $cross_plan {
        set x [expr {$centre($u) + $side * ($slot_first + $slot * $slot_pitch)}]
        set half [expr {$side < 0 ? "left" : "right"}]
        via2 $x $sd_y($net)
        via2 $x $gate_y($net,$half)
        vwire metal3 $x $gate_y($net,$half) $sd_y($net) 0.3
        use_track sd,$u,$half,$net $x
        use_track gate,$u,$half,$net $x
    }

    # twists: q and gn jump on metal3, qb and gp on metal1
    foreach {jump stay} {q qb gn gp} {
        set x [expr {$centre($u) + 0.55}]
        set ya $gate_y($jump,right)
        set yb $gate_y($jump,left)
        via2 $x $ya
        via2 [expr {$x - 1.1}] $yb
        hwire metal3 $ya [expr {$x - 1.1}] $x 0.38
        vwire metal3 [expr {$x - 1.1}] $yb $ya 0.38
        use_track gate,$u,right,$jump $x
        use_track gate,$u,left,$jump [expr {$x - 1.1}]
        via1 $centre($u) $gate_y($stay,right)
        via1 $centre($u) $gate_y($stay,left)
        vwire metal1 $centre($u) $gate_y($stay,right) $gate_y($stay,left) 0.23
        use_track gate,$u,right,$stay [expr {$centre($u) + 0.1}]
        use_track gate,$u,left,$stay [expr {$centre($u) - 0.1}]
    }

    # en and db run through
    foreach net {en db} {
        use_track gate,$u,left,$net $centre($u)
        use_track gate,$u,right,$net $centre($u)
    }
}

# cascode and switch pair of each unit, above the latch
lassign $size(cascode) cascode_w cascode_l cascode_nf
lassign $size(switch) switch_w switch_l switch_nf
set channel_top [tcl::mathfunc::max {*}[lmap {net y} [array get sd_y] {set y}]]
set front_y [expr {$channel_top + 2.2 + double($switch_w) / $switch_nf / 2.0}]
set front_top -1e9
foreach u $units {
    set cx $centre($u)
    set cascode [device lvt xu${u}_mc $cascode_w $cascode_l $cascode_nf $cx $front_y 0 guard 0]
    set switch(p) [device lvt xu${u}_swp $switch_w $switch_l $switch_nf [expr {$cx - $switch_offset}] $front_y 1 guard 0]
    set switch(n) [device lvt xu${u}_swn $switch_w $switch_l $switch_nf [expr {$cx + $switch_offset}] $front_y 0 guard 0]

    # node x: inner strips of all three
    set xs {}
    foreach pins [list $switch(p) $cascode $switch(n)] {
        foreach k {1 3} {
            set x [lindex [dict get $pins strips] $k 0]
            via1 $x $front_y
            lappend xs $x
        }
    }
    hwire metal2 $front_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
    net_label xu$u/x metal2 $cx $front_y

    # source bar of the cascode
    set strips [dict get $cascode strips]
    set ys [expr {$front_y + double($cascode_w) / $cascode_nf / 2.0 - 0.3}]
    foreach k {0 2 4} { via1 [lindex $strips $k 0] $ys }
    hwire metal2 $ys [lindex $strips 0 0] [lindex $strips 4 0] 0.32
    set source_dx [expr {$cx - ([lindex $strips 0 0] + [lindex $strips 1 0]) / 2.0}]
    set source_y($u) $ys
    net_label xu$u/s metal2 [lindex $strips 2 0] $ys
    via2 [expr {$cx - $source_dx}] $ys
    via2 [expr {$cx + $source_dx}] $ys

    # cascode gate: top contacts strapped, via stack above
    set top {}
    foreach g [dict get $cascode gates] {
        if {[lindex $g 1] > $front_y} { lappend top $g }
    }
    set gy1 [lindex $top 0 1]
    set gy2 [lindex $top 0 2]
    rect metal1 [expr {[lindex $top 0 0] - [lindex $top 0 3] / 2.0}] $gy1 [expr {[lindex $top end 0] + [lindex $top end 3] / 2.0}] $gy2
    set yv [expr {$gy1 + 0.16}]
    via1 $cx $yv
    vwire metal2 $cx $yv [expr {$yv + 0.6}] 0.32
    set bias_y($u) [expr {$yv + 0.6}]
    via2 $cx $bias_y($u)
    set front_top [expr {max($front_top, $bias_y($u) + 0.2, [lindex [dict get $cascode box] 3])}]

    # switches: P on the left, N its mirror image on the right
    foreach side {p n} sign {-1 1} net {outp outn} gnet {gp gn} half {left right} {
        set pins $switch($side)
        set strips [dict get $pins strips]
        set yo [expr {$front_y - double($switch_w) / $switch_nf / 2.0 + 0.3}]
        foreach k {0 2 4} { via1 [lindex $strips $k 0] $yo }
        hwire metal2 $yo [lindex $strips 0 0] [lindex $strips 4 0] 0.32
        set out_x($u,$net) [expr {([lindex $strips 2 0] + [lindex $strips 3 0]) / 2.0}]
        set out_y($u,$net) $yo
        via2 $out_x($u,$net) $yo

        # gate contacts alternate top and bottom; strap both rows and join them on the outer side
        set edge [lindex $strips 4]
        set side_x [expr {[lindex $edge 0] + $sign * ([lindex $edge 3] / 2.0 + 0.35)}]
        set top {}
        set bottom {}
        foreach g [dict get $pins gates] {
            if {[lindex $g 1] > $front_y} { lappend top $g } else { lappend bottom $g }
        }
        set low 1e9
        foreach row [list $top $bottom] {
            set xs [list [expr {$side_x - 0.1}] [expr {$side_x + 0.1}]]
            foreach g $row {
                lappend xs [expr {[lindex $g 0] - [lindex $g 3] / 2.0}] [expr {[lindex $g 0] + [lindex $g 3] / 2.0}]
            }
            rect metal1 [tcl::mathfunc::min {*}$xs] [lindex $row 0 1] [tcl::mathfunc::max {*}$xs] [lindex $row 0 2]
            set low [expr {min($low, [lindex $row 0 1])}]
        }
        set high [lindex $top 0 2]
        set ygs [expr {$low - 0.5}]
        rect metal1 [expr {$side_x - 0.1}] $ygs [expr {$side_x + 0.1}] $high
        via1 $side_x $ygs
        set xg [expr {$side_x + $sign * 0.6}]
        hwire metal2 $ygs $side_x $xg 0.32
        via2 $xg $ygs
        if {$ygs - 0.8 < $channel_top} { error "switch gate of unit $u is too low" }
        vwire metal3 $xg $sd_y($gnet) $ygs 0.3
        via2 $xg $sd_y($gnet)
        use_track sd,$u,$half,$gnet $xg
    }
}

# output, cascode bias and source fan-out channels. outp and outn lie
# between two vss shields, and each output vertical runs up to the far bus,
# so that both outputs see the same neighbours.
set bus_y(shield_low) [expr {$front_top + 1.0}]
set bus_y(outp) [expr {$bus_y(shield_low) + 1.0}]
set bus_y(outn) [expr {$bus_y(outp) + 1.0}]
set bus_y(shield_high) [expr {$bus_y(outn) + 1.0}]
set bus_y(vbc) [expr {$bus_y(shield_high) + 1.0}]
foreach net {shield_low outp outn shield_high} {
    hwire metal2 $bus_y($net) $row_left $row_right 0.6
}
hwire metal2 $bus_y(vbc) $row_left $row_right 0.4
foreach u $units {
    foreach net {outp outn} {
        vwire metal3 $out_x($u,$net) $out_y($u,$net) $bus_y(outn) 0.3
        via2 $out_x($u,$net) $bus_y($net)
    }
    vwire metal3 $centre($u) $bias_y($u) $bus_y(vbc) 0.3
    via2 $centre($u) $bus_y(vbc)
}

# source fan-out: two mirrored verticals a unit and tracks of one length,
# so that every unit's s carries about the same wiring
set fan_length 0
foreach u $units {
    set fan_y($u) [expr {$bus_y(vbc) + 1.0 + $u * $fan_pitch}]
    set spine_x($u) [expr {($u - 3.5) * 1.0}]
    set fan_length [expr {max($fan_length, abs($centre($u) - $spine_x($u)) + $source_dx)}]
    foreach x [list [expr {$centre($u) - $source_dx}] [expr {$centre($u) + $source_dx}]] {
        vwire metal3 $x $source_y($u) $fan_y($u) 0.3
        via2 $x $fan_y($u)
    }
}

# source matrix: 6 rows of 10 sites, the inner 4 x 8 hold the segments and
# the ring holds the dummies. Even rows have the gate contact on top, odd
# rows are flipped, so that neighbouring rows share the vss and vbn rails.
lassign $size(segment) segment_w segment_l segment_nf
set unit_of {0 5 2 7 4 1 6 3}
set matrix_bottom [expr {$fan_y(7) + 1.5}]
set matrix_left [expr {-5 * $matrix_pitch_x}]
set matrix_right [expr {5 * $matrix_pitch_x}]
set vss_x [expr {-2 * $slice_pitch}]
set vbn_x [expr {2 * $slice_pitch}]

# a probe device, removed again, gives the row pitch
set pins [device nfet probe $segment_w $segment_l $segment_nf 0 [expr {$matrix_bottom - 50}] 0 guard 0 topc 1 botc 0]
lassign [dict get $pins box] x1 y1 x2 y2
set row_pitch [expr {$y2 - $y1 + $matrix_gap_y}]
select cell probe
delete
select clear

proc rail_y {boundary} {
    global matrix_bottom row_pitch
    return [expr {$matrix_bottom + $boundary * $row_pitch}]
}

set dummy 0
foreach u $units { set segment_count($u) 0 }
for {set row 0} {$row < 6} {incr row} {
    set flip [expr {$row % 2}]
    set gate_rail [rail_y [expr {$row + 1 - $flip}]]
    set source_rail [rail_y [expr {$row + $flip}]]
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {($column - 4.5) * $matrix_pitch_x}]
        set y [expr {$matrix_bottom + ($row + 0.5) * $row_pitch}]
        set inner [expr {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 8}]
        if {$inner} {
            set r [expr {$row - 1}]
            set c [expr {$column - 1}]
            set pair_column [expr {min($c, 7 - $c)}]
            set u [lindex $unit_of [expr {min($r, 3 - $r) * 4 + $pair_column}]]
            set name xu${u}_ms[incr segment_count($u)]
        } else {
            set name xdum$dummy
            incr dummy
        }
        set pins [device nfet $name $segment_w $segment_l $segment_nf $x $y 0 guard 0 topc [expr {1 - $flip}] botc $flip]
        lassign [dict get $pins strips] source drain
        set gate [lindex [dict get $pins gates] 0]
        extend $source $source_rail
        if {$inner} {
            extend $gate $gate_rail
            set middle [expr {([lindex $drain 1] + [lindex $drain 2]) / 2.0}]
            set track_y($row,$pair_column) [expr {$middle + ($pair_column - 1.5) * 0.9}]
            via1 [lindex $drain 0] $track_y($row,$pair_column)
            lappend segment_at($u) [list [expr {([lindex $source 0] + [lindex $drain 0]) / 2.0}] $middle]
            lappend unit_rows($u) [list $row $pair_column]
        } else {
            # dummy: gate tied to the drain strip, both strips on vss
            extend $drain $source_rail
            lassign $gate gx gy1 gy2 gw
            lassign $drain dx dy1 dy2 dw
            if {$flip} {
                rect metal1 [expr {$gx + $gw / 2.0 - 0.05}] $gy1 [expr {$dx + $dw / 2.0}] [expr {$dy1 + 0.1}]
            } else {
                rect metal1 [expr {$gx + $gw / 2.0 - 0.05}] [expr {$dy2 - 0.1}] [expr {$dx + $dw / 2.0}] $gy2
            }
        }
    }
}

# rails: vss below even rows (tapped), vbn at the gate side
for {set boundary 0} {$boundary <= 6} {incr boundary} {
    set y [rail_y $boundary]
    if {$boundary % 2 == 0} {
        ptap_rail $y $vss_x $matrix_right
        via1 [expr {$vss_x + 0.2}] $y
    } else {
        hwire metal1 $y $matrix_left $vbn_x 0.5
        via1 [expr {$vbn_x - 0.2}] $y
    }
}
vwire metal2 [expr {$vss_x + 0.2}] [expr {[rail_y 0] - 0.8}] [rail_y 6] 0.4
vwire metal2 [expr {$vbn_x - 0.2}] [rail_y 1] [rail_y 5] 0.4

# source tracks of each row, and one vertical a unit down to the fan-out
for {set row 1} {$row <= 4} {incr row} {
    for {set pair_column 0} {$pair_column < 4} {incr pair_column} {
        hwire metal2 $track_y($row,$pair_column) [expr {$matrix_left + $matrix_pitch_x}] [expr {$matrix_right - $matrix_pitch_x}] 0.2
    }
}
foreach u $units {
    set x [expr {($u - 3.5) * 1.0}]
    set top -1e9
    foreach site $unit_rows($u) {
        set y $track_y([lindex $site 0],[lindex $site 1])
        if {$y > $top} {
            via2 $x $y
            set top $y
        } else {
            via2 $x $y
        }
    }
    vwire metal3 $x $fan_y($u) $top 0.3
    via2 $x $fan_y($u)
    if {$centre($u) > $x} {
        set x1 $x
        set x2 [expr {$x + $fan_length}]
    } else {
        set x1 [expr {$x - $fan_length}]
        set x2 $x
    }
    hwire metal2 $fan_y($u) $x1 $x2 0.3
}

# matrix vss down to the latch rail
set x [expr {$vss_x + 0.2}]
via2 $x [expr {[rail_y 0] - 0.8}]
vwire metal3 $x $sd_y(vss) [expr {[rail_y 0] - 0.8}] 0.3
via2 $x $sd_y(vss)
via2 $x $bus_y(shield_low)
via2 $x $bus_y(shield_high)
use_track rail,vss $x

# one n-well for the driver pull-ups and keepers, and one for each pair of
# write pull-ups, since neighbouring wells sit too close for two
foreach u $units {
    foreach pair {{xdpk xdpp xdnp xdnk} {xub1 xub2} {xuq1 xuq2}} {
        set xs {}
        set ys {}
        foreach name $pair {
            foreach well [dict get $latch_pins($u,$name) wells] {
                lassign $well x1 y1 x2 y2
                lappend xs $x1 $x2
                lappend ys $y1 $y2
            }
        }
        rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }
}

# latch tracks
foreach key [lsort [array names track_x]] {
    set parts [split $key ,]
    set net [lindex $parts end]
    if {[lindex $parts 0] eq "gate"} { set y $gate_y($net,[lindex $parts 2]) } else { set y $sd_y($net) }
    if {[lsearch $rail_nets $net] >= 0 || $net eq "clk"} {
        continue
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$track_x($key)] - 0.1}] [expr {[tcl::mathfunc::max {*}$track_x($key)] + 0.1}] 0.2
}
foreach net $rail_nets {
    hwire metal2 $sd_y($net) $row_left $row_right 0.4
}
hwire metal2 $gate_y(clk,left) $row_left $row_right 0.3

# switch gate shield, tied to the vss rail at the slice edges
set shield_y [expr {$latch_bottom - 0.6 - 6 * $track_pitch}]
hwire metal2 $shield_y $row_left $row_right 0.3
for {set k -3} {$k <= 3} {incr k} {
    set x [expr {$k * $slice_pitch + 0.2}]
    via2 $x $shield_y
    via2 $x $sd_y(vss)
    vwire metal3 $x $shield_y $sd_y(vss) 0.3
}

# ports, in the order of the schematic
set index 0
port_label vdd metal2 [expr {$row_left + 1.0}] $sd_y(vdd) [incr index]
port_label vss metal2 [expr {$row_left + 1.0}] $sd_y(vss) [incr index]
port_label vhi metal2 [expr {$row_left + 1.0}] $sd_y(vhi) [incr index]
port_label vbn metal2 [expr {$vbn_x - 0.2}] [rail_y 3] [incr index]
port_label vbc metal2 [expr {$row_left + 1.0}] $bus_y(vbc) [incr index]
port_label clk metal2 0 $gate_y(clk,left) [incr index]
foreach u $units {
    port_label d$u metal2 [lindex $track_x(gate,$u,left,d) 0] $gate_y(d,left) [incr index]
}
port_label outp metal2 0 $bus_y(outp) [incr index]
port_label outn metal2 0 $bus_y(outn) [incr index]

# centroid of each unit's four segments against the matrix centre
set sum_x 0
set sum_y 0
set count 0
foreach u $units {
    foreach site $segment_at($u) {
        set sum_x [expr {$sum_x + [lindex $site 0]}]
        set sum_y [expr {$sum_y + [lindex $site 1]}]
        incr count
    }
}
set centre_x [expr {$sum_x / $count}]
set centre_y [expr {$sum_y / $count}]
set worst 0
foreach u $units {
    if {[llength $segment_at($u)] != 4} { error "unit $u has [llength $segment_at($u)] segments" }
    set ux 0
    set uy 0
    foreach site $segment_at($u) {
        set ux [expr {$ux + [lindex $site 0] / 4.0}]
        set uy [expr {$uy + [lindex $site 1] / 4.0}]
    }
    set distance [expr {hypot($ux - $centre_x, $uy - $centre_y)}]
    set worst [expr {max($worst, $distance)}]
    puts [format "unit %d centroid %.3f %.3f um, %.4f um from the matrix centre" $u [expr {$ux - $centre_x}] [expr {$uy - $centre_y}] $distance]
}
puts [format "matrix centre %.3f %.3f um, largest centroid distance %.4f um" $centre_x $centre_y $worst]

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "array %.2f x %.2f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]
writeall force
gds write array.gds
cd $root
quit -noprompt
