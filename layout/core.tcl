# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes $env(CORE_GDS), or core.raw.gds in the working folder; layout/fixup.py then adds the rhigh implants

drc off
snap internal

proc at {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# a contact type of the given size, centered on x y, with both metals around it
proc via {type x y {half 0.145}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_on {layer name x1 y1 x2 y2 {port 0}} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use signal
    }
}

# cell wiring: every device pin is a vertical metal1 stub into a channel of metal2 tracks
# (one track a net), and every net has a metal3 spine at the cell's right edge

set pitch_track 0.6
set pitch_spine 0.8

proc stub {channel net x y} {
    global stubs
    lappend stubs($channel) [list $net $x $y]
}

# nmos or pmos with source and drain stubs up into channel up, gate stub down into channel down
proc mos {kind x y w l d g s up down} {
    if {$kind eq "n"} { set diff ndiff; set contact ndc } else { set diff pdiff; set contact pdc }
    set xg [expr {$x + 0.34}]
    set xe [expr {$xg + $l + 0.34}]
    set xc [expr {$xg + $l / 2.0}]
    rect $diff $x $y $xe [expr {$y + $w}]
    rect poly $xg [expr {$y - 0.07}] [expr {$xg + $l}] [expr {$y + $w + 0.18}]
    if {$l >= 0.3} {
        rect poly $xg [expr {$y - 0.37}] [expr {$xg + $l}] $y
        rect m1 [expr {$xg + 0.02}] [expr {$y - 0.30}] [expr {$xg + $l - 0.02}] [expr {$y - 0.14}]
        rect pc [expr {$xg + 0.07}] [expr {$y - 0.30}] [expr {$xg + $l - 0.07}] [expr {$y - 0.14}]
    } else {
        rect poly [expr {$xc - 0.15}] [expr {$y - 0.37}] [expr {$xc + 0.15}] [expr {$y - 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$y - 0.30}] [expr {$xc + 0.13}] [expr {$y - 0.14}]
        rect pc [expr {$xc - 0.08}] [expr {$y - 0.30}] [expr {$xc + 0.08}] [expr {$y - 0.14}]
    }
    foreach {x1 net} [list [expr {$x + 0.07}] $s [expr {$xe - 0.23}] $d] {
        rect m1 $x1 [expr {$y + 0.07}] [expr {$x1 + 0.16}] [expr {$y + $w - 0.02}]
        rect $contact $x1 [expr {$y + 0.12}] [expr {$x1 + 0.16}] [expr {$y + $w - 0.07}]
        stub $up $net [expr {$x1 + 0.08}] [expr {$y + 0.07}]
    }
    stub $down $g $xc [expr {$y - 0.30}]
    return $xe
}

# substrate or well tie, a column of contacts as tall as the devices beside it
proc tie {kind x y h net up} {
    if {$kind eq "n"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x $y [expr {$x + 0.6}] [expr {$y + $h}]
    rect m1 [expr {$x + 0.22}] [expr {$y + 0.07}] [expr {$x + 0.38}] [expr {$y + $h - 0.02}]
    rect $contact [expr {$x + 0.22}] [expr {$y + 0.12}] [expr {$x + 0.38}] [expr {$y + $h - 0.07}]
    stub $up $net [expr {$x + 0.3}] [expr {$y + 0.07}]
    return [expr {$x + 0.6}]
}

# rhigh as one meander of the schematic's segments (l each, b + 1 of them) with square bends;
# both heads are on the left, the first leaving on a metal1 tail beside the bends
proc rhigh {x y w l segments first last up} {
    set gap 0.8
    set xl [expr {$x + 1.4 + $w}]
    set xr [expr {$xl + $l}]
    for {set i 0} {$i < $segments} {incr i} {
        set y1 [expr {$y + $i * ($w + $gap)}]
        rect xres $xl $y1 $xr [expr {$y1 + $w}]
        if {$i < $segments - 1} {
            set y2 [expr {$y1 + 2 * $w + $gap}]
            if {$i % 2} { rect xres [expr {$xl - $w}] $y1 $xl $y2 } else { rect xres $xr $y1 [expr {$xr + $w}] $y2 }
        }
    }
    set top [expr {$y + $segments * ($w + $gap) - $gap}]
    foreach y1 [list $y [expr {$top - $w}]] {
        rect poly [expr {$xl - 0.43}] $y1 $xl [expr {$y1 + $w}]
        rect m1 [expr {$xl - 0.41}] [expr {$y1 + 0.02}] [expr {$xl - 0.15}] [expr {$y1 + $w - 0.02}]
        rect pc [expr {$xl - 0.36}] [expr {$y1 + 0.07}] [expr {$xl - 0.20}] [expr {$y1 + $w - 0.07}]
    }
    rect m1 [expr {$x + 0.07}] [expr {$y + 0.02}] [expr {$xl - 0.15}] [expr {$y + $w - 0.02}]
    stub $up $first [expr {$x + 0.15}] [expr {$y + $w - 0.02}]
    stub $up $last [expr {$xl - 0.28}] [expr {$top - 0.02}]
    return [list [expr {$xr + $w + 1.0}] $top]
}

# nets that a row brings to its gate channel or to its source and drain channel
proc row_nets {entries which} {
    set nets {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "tie"} {
            if {$which eq "sd"} { lappend nets [lindex $entry 1] }
        } elseif {[llength $entry] == 6} {
            lassign $entry name d g s
            if {$which eq "sd"} { lappend nets $d $s } else { lappend nets $g }
        }
    }
    return [lsort -unique $nets]
}

proc order_nets {nets order} {
    set sorted {}
    foreach net $order { if {$net in $nets && $net ni $sorted} { lappend sorted $net } }
    foreach net $nets { if {$net ni $sorted} { lappend sorted $net } }
    return $sorted
}

# tracks of one channel, from ybottom up; returns the y of its last track
proc channel {name nets ybottom} {
    global tracks pitch_track
    set y [expr {$ybottom + 0.5}]
    foreach net $nets {
        set tracks($name,$net) $y
        set y [expr {$y + $pitch_track}]
    }
    return [expr {$y - $pitch_track}]
}

# a row of devices, ties and well breaks: {tie NET}, {well}, {NAME D G S W L}
proc row {kind x0 y up down entries} {
    set x $x0
    set height 0
    foreach entry $entries { if {[llength $entry] == 6} { set height [expr {max($height, [lindex $entry 4])}] } }
    set well_start $x
    foreach entry $entries {
        if {[lindex $entry 0] eq "tie"} {
            set x [tie $kind $x $y $height [lindex $entry 1] $up]
        } elseif {[lindex $entry 0] eq "well"} {
            rect nwell [expr {$well_start - 0.31}] [expr {$y - 0.31}] [expr {$x - 0.6 + 0.31}] [expr {$y + $height + 0.31}]
            set x [expr {$x + 1.6}]
            set well_start $x
            continue
        } else {
            lassign $entry name d g s w l
            set x [mos $kind $x $y $w $l $d $g $s $up $down]
        }
        set x [expr {$x + 0.6}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$well_start - 0.31}] [expr {$y - 0.31}] [expr {$x - 0.6 + 0.31}] [expr {$y + $height + 0.31}]
    }
    return [list [expr {$x - 0.6}] [expr {$y + $height}]]
}

# a cell of one nmos row over an optional rhigh and one pmos row, wired through four channels
proc build_cell {name ports nrow prow resistor} {
    global stubs tracks spine pitch_spine cell_spine cell_size
    array unset stubs
    array unset tracks
    array unset spine
    foreach channel {a b c d} { set stubs($channel) {} }
    cellname create $name
    edit
    load $name

    set nets_a [row_nets $nrow gate]
    set xmax 0
    set y 0.3
    if {$resistor ne ""} {
        lassign $resistor l segments first last
        lassign [rhigh 1.0 $y 1.0 $l $segments $first $last a] xmax y
        lappend nets_a $first $last
        set y [expr {$y + 0.3}]
    }
    set last_a [channel a [order_nets [lsort -unique $nets_a] $ports] $y]
    lassign [row n 1.0 [expr {$last_a + 0.8}] b a $nrow] xn top
    set last_b [channel b [order_nets [row_nets $nrow sd] $ports] [expr {$top + 0.3}]]
    set last_c [channel c [order_nets [row_nets $prow gate] $ports] [expr {$last_b + 0.5}]]
    lassign [row p 1.0 [expr {$last_c + 0.8}] d c $prow] xp top
    set last_d [channel d [order_nets [row_nets $prow sd] $ports] [expr {$top + 0.3}]]
    set height [expr {$last_d + 0.8}]

    # spines, port nets first
    set x [expr {max($xmax, $xn, $xp) + 1.0}]
    set all {}
    foreach channel {a b c d} { foreach item $stubs($channel) { lappend all [lindex $item 0] } }
    foreach net [order_nets [lsort -unique $all] $ports] {
        set spine($net) $x
        set x [expr {$x + $pitch_spine}]
    }
    set width [expr {$x - $pitch_spine + 0.6}]

    foreach channel {a b c d} {
        array unset reach
        foreach item $stubs($channel) {
            lassign $item net xs ys
            set yt $tracks($channel,$net)
            rect m1 [expr {$xs - 0.08}] [expr {min($yt, $ys)}] [expr {$xs + 0.08}] [expr {max($yt, $ys)}]
            via via1 $xs $yt
            if {![info exists reach($net)] || $xs < $reach($net)} { set reach($net) $xs }
        }
        foreach net [array names reach] {
            set yt $tracks($channel,$net)
            rect m2 [expr {$reach($net) - 0.145}] [expr {$yt - 0.145}] [expr {$spine($net) + 0.145}] [expr {$yt + 0.145}]
            via via2 $spine($net) $yt
        }
    }
    foreach net [array names spine] {
        rect m3 [expr {$spine($net) - 0.145}] 0 [expr {$spine($net) + 0.145}] $height
    }

    set index 1
    foreach net $ports {
        set x $spine($net)
        label_on metal3 $net [expr {$x - 0.145}] [expr {$height - 1}] [expr {$x + 0.145}] $height $index
        incr index
        set cell_spine($name,$net) $x
    }
    set cell_size($name) [list $width $height]
}

# unit ota, sizes exactly those of xschem/ota.sch; dummies at both ends of every row and well, a tie beside every device
build_cell ota {inp inn outp outn itail en vdd vss} {
    {tie vss} {dn vss vss vss 4 4} {tie vss}
    {M8 sinkn itail vss 4 16} {tie vss} {M10 outn vcas sinkn 4 4} {tie vss}
    {M6 leg itail legs 4 16} {tie vss} {M15 legs en vss 4 0.13} {M7 ptail vcas leg 4 4} {tie vss}
    {M13 vcas vcas stack 4 16} {tie vss} {M14 stack stack vss 4 16} {tie vss}
    {M11 outp vcas sinkp 4 4} {tie vss} {M9 sinkp itail vss 4 16} {tie vss}
    {dn vss vss vss 4 4} {tie vss}
} {
    {tie s1} {dp s1 s1 s1 2 8} {tie s1} {M1 outn inp s1 2 8} {tie s1} {well}
    {tie s2} {M2 outp inn s2 2 8} {tie s2} {dp s2 s2 s2 2 8} {tie s2} {well}
    {tie vdd} {dp vdd vdd vdd 4 4} {tie vdd} {M3 s1 ptail vdd 4 8} {tie vdd} {M4 s2 ptail vdd 4 8} {tie vdd}
    {M5 ptail ptail vdd 4 8} {tie vdd} {M12 vcas ptail vdd 4 8} {tie vdd} {M16 ptail en vdd 0.5 1} {tie vdd}
    {dp vdd vdd vdd 4 4} {tie vdd}
} {85.5 16 s1 s2}

# cmfb, sizes exactly those of xschem/cmfb.sch
build_cell cmfb {inp inn outp outn vcm ctl itail en vdd vss} {
    {tie vss} {dn vss vss vss 2 4} {tie vss}
    {M1 sense inp taila 2 4} {M2 ctl vcm taila 2 4} {tie vss} {M4 ctl vcm tailb 2 4} {M3 sense inn tailb 2 4} {tie vss}
    {M5 taila itail foot 2 16} {tie vss} {M6 tailb itail foot 2 16} {tie vss} {M19 foot en vss 2 0.13} {tie vss}
    {M11 sinkp itail vss 2 16} {tie vss} {M13 outp vcas sinkp 4 4} {tie vss} {M14 outn vcas sinkn 4 4} {tie vss}
    {M12 sinkn itail vss 2 16} {tie vss} {M16 vcas vcas stack 2 16} {tie vss} {M17 stack stack vss 2 16} {tie vss}
    {dn vss vss vss 2 4} {tie vss}
} {
    {tie vdd} {dp vdd vdd vdd 1 4} {tie vdd}
    {M7 sense sense vdd 1 4} {M8 ctl ctl vdd 1 4} {tie vdd} {M9 outp ctl vdd 1 4} {M10 outn ctl vdd 1 4} {tie vdd}
    {M15 vcas ctl vdd 1 4} {M18 ctl en vdd 0.5 0.5} {tie vdd}
    {dp vdd vdd vdd 1 4} {tie vdd}
} {}

# top cell
cellname create core
edit
load core

# capacitor array: 13 x 7 units in common centroid, every group in pairs about the center unit,
# and a ring of dummy units; a unit's top plate goes up and its bottom plate down into the gaps
set main 18.26
set replica 18.14
# live units are drawn smaller than the pitch unit by the share that the array's wiring adds
set c1_size 17.46
set c2_size 17.70
set rc1_size 17.34
set rc2_size 17.59
set inner_columns 13
set inner_rows 7
set columns [expr {$inner_columns + 2}]
set rows [expr {$inner_rows + 2}]
set pitch_x [expr {$main + 1.2 + 1.0}]

# pairs of each group: {name pairs size first-unit twin-unit}, a unit being {top bottom}
set groups [list \
    [list c1 10 $c1_size {xp xn} {xn xp}] \
    [list c2 19 $c2_size {outp outn} {outn outp}] \
    [list rc1 5 $rc1_size {rxp rxn} {rxn rxp}] \
    [list rc2 9 $rc2_size {routp routn} {routn routp}] \
    [list load 2 $rc2_size {routp vss} {routn vss}]]
set half [expr {($inner_columns * $inner_rows - 1) / 2}]
foreach group $groups { set used([lindex $group 0]) 0 }
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} { set unit($c,$r) [list vss vss $main] }
}
for {set k 0} {$k < $half} {incr k} {
    set best ""
    set lead -1e9
    foreach group $groups {
        lassign $group name pairs
        set ahead [expr {double($pairs) * ($k + 1) / $half - $used($name)}]
        if {$ahead > $lead} { set lead $ahead; set best $group }
    }
    lassign $best name pairs size first twin
    incr used($name)
    set i [expr {$k % $inner_columns}]
    set j [expr {$k / $inner_columns}]
    set unit([expr {$i + 1}],[expr {$j + 1}]) [list {*}$first $size]
    set unit([expr {$inner_columns - $i}],[expr {$inner_rows - $j}]) [list {*}$twin $size]
}
set unit([expr {$columns / 2}],[expr {$rows / 2}]) [list routp routn $rc2_size]

# every gap between two rows of live units carries every net across the whole array, each
# track between vss shields and one track for every ten units on the net (rounded), so that
# the wiring scales with the capacitance and the replica's f0 keeps its ratio to the main's;
# the outer gaps serve the ring alone
set copies {xp 2 xn 2 outp 4 outn 4 rxp 1 rxn 1 routp 2 routn 2}
set inner_nets {vss}
foreach {p n} {xp xn outp outn rxp rxn routp routn} {
    for {set k 0} {$k < [dict get $copies $p]} {incr k} { lappend inner_nets $p vss $n vss }
}
set track_pitch 1.0
set y 0
for {set g 0} {$g <= $rows} {incr g} {
    set gap_nets($g) [expr {$g == 0 || $g == $rows ? "vss" : $inner_nets}]
    set gap_bottom($g) $y
    set y [expr {$y + 1.0 + ([llength $gap_nets($g)] - 1) * $track_pitch + 1.8 + $main + 1.2}]
}

proc cap_unit {cx cy size} {
    set h [expr {$size / 2.0}]
    rect m5 [expr {$cx - $h - 0.6}] [expr {$cy - $h - 0.6}] [expr {$cx + $h + 0.6}] [expr {$cy + $h + 0.6}]
    rect mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect m6 [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
    rect mimcc [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
}

# ota and cmfb rows: each function's two main units and its replica unit share a row
set ota_map {
    g1 {inp inp inn inn outp xp outn xn}
    g2 {inp outn inn outp outp xp outn xn}
    gq {inp xn inn xp outp xp outn xn}
    g3 {inp xp inn xn outp outp outn outn}
    cmx {inp xp inn xn outp xp outn xn}
    cmo {inp outp inn outn outp outp outn outn}
}
set shared_map {itail itune en en vdd vdd vss vss vcm vcm}
set cell_rows [list \
    [list ota {g1 g1} {g1}] \
    [list ota {g2 g2} {g2}] \
    [list ota {gq gq} {gq}] \
    [list ota {g3 g3} {g3}] \
    [list cmfb {cmx} {cmx}] \
    [list cmfb {cmo} {cmo}]]
set slots {{inp rinp} {inn rinn} {xp rxp} {xn rxn} {outp routp} {outn routn} itune en vcm vdd vss}

set left_nets {inp inn xp xn outp outn itune en vcm vdd vss}
set right_nets {rinp rinn rxp rxn routp routn}
set trunk_pitch 2.0
set x_rows [expr {[llength $left_nets] * $trunk_pitch + 6.0}]
set rows_width 0
foreach cell_row $cell_rows {
    lassign $cell_row cell main_cells replica_cells
    set count [expr {[llength $main_cells] + [llength $replica_cells]}]
    set rows_width [expr {max($rows_width, $count * ([lindex $cell_size($cell) 0] + 2.0) + 8.0)}]
}
set x_array [expr {$x_rows + max(0, ($rows_width - $columns * $pitch_x) / 2.0)}]

for {set g 0} {$g <= $rows} {incr g} {
    set y [expr {$gap_bottom($g) + 1.0}]
    foreach net $gap_nets($g) {
        lappend track($g,$net) $y
        set y [expr {$y + $track_pitch}]
    }
}

# a unit's plates reach the nearest vss track, or the copy of their net that the column picks
proc pick {g net column side} {
    global track
    if {$net eq "vss"} { return [lindex $track($g,vss) [expr {$side eq "top" ? 0 : "end"}]] }
    set choices $track($g,$net)
    return [lindex $choices [expr {$column % [llength $choices]}]]
}

for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        lassign $unit($c,$r) top bottom size
        set cx [expr {$x_array + $c * $pitch_x + $pitch_x / 2.0}]
        set cy [expr {$gap_bottom([expr {$r + 1}]) - ($main + 1.2) / 2.0}]
        cap_unit $cx $cy $size
        set h [expr {$size / 2.0}]

        # top plate: topmetal1 up to its track, topvia1 and via4 down to metal4
        set yt [pick [expr {$r + 1}] $top $c top]
        set xt [expr {$cx + 3.82}]
        rect m6 [expr {$xt - 0.82}] [expr {$cy + $h - 0.2}] [expr {$xt + 0.82}] [expr {$yt + 0.8}]
        rect m5 [expr {$xt - 0.4}] [expr {$yt - 0.4}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
        via via5 $xt $yt 0.31
        via via4 $xt $yt

        # bottom plate: metal5 down to its track
        set yb [pick $r $bottom $c bottom]
        set xb [expr {$cx - 4.3}]
        rect m5 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$cy - $h}]
        via via4 $xb $yb
    }
}
set x_array_end [expr {$x_array + $columns * $pitch_x}]
set y_array_end [expr {$gap_bottom($rows) + 2.8}]

set y [expr {$y_array_end + 6.0}]
set x_rows_end 0
foreach cell_row $cell_rows {
    lassign $cell_row cell main_cells replica_cells
    lassign $cell_size($cell) width height
    set slot_y {}
    set k 0
    foreach slot $slots {
        foreach net $slot { dict set slot_y $net [expr {$y + 2.0 + $k * 1.6}] }
        incr k
    }
    set x $x_rows
    set instances {}
    foreach role $main_cells { lappend instances $role "" $x; set x [expr {$x + $width + 2.0}] }
    set x [expr {$x + 8.0}]
    foreach role $replica_cells { lappend instances $role r $x; set x [expr {$x + $width + 2.0}] }
    set x_rows_end [expr {max($x_rows_end, $x)}]
    foreach {role prefix x0} $instances {
        box [at $x0] [at $y] [at $x0] [at $y]
        getcell $cell child 0 0 parent [at $x0] [at $y]
        set map [dict merge $shared_map [dict get $ota_map $role]]
        foreach {port net} $map {
            if {![info exists cell_spine($cell,$port)]} { continue }
            if {$net ni {itune en vcm vdd vss}} { set net $prefix$net }
            set xs [expr {$x0 + $cell_spine($cell,$port)}]
            set ys [dict get $slot_y $net]
            via via3 $xs $ys
            lappend bus_reach($ys,$net) $xs
        }
    }
    set y [expr {$y + $height + 4.0}]
}
set y_top $y

# trunks: main and shared nets on the left, replica nets on the right
set x $trunk_pitch
foreach net $left_nets { set trunk($net) $x; set x [expr {$x + $trunk_pitch}] }
set x [expr {max($x_rows_end, $x_array_end) + 4.0}]
foreach net $right_nets { set trunk($net) $x; set x [expr {$x + $trunk_pitch}] }

proc run_to_trunk {layer net y xs width} {
    global trunk trunk_low trunk_high
    set xt $trunk($net)
    set x1 [expr {min($xt, [tcl::mathfunc::min {*}$xs])}]
    set x2 [expr {max($xt, [tcl::mathfunc::max {*}$xs])}]
    rect $layer [expr {$x1 - 0.3}] [expr {$y - $width / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $width / 2.0}]
    via via3 $xt $y
    if {![info exists trunk_low($net)] || $y < $trunk_low($net)} { set trunk_low($net) $y }
    if {![info exists trunk_high($net)] || $y > $trunk_high($net)} { set trunk_high($net) $y }
}

foreach key [array names track] {
    lassign [split $key ,] g net
    foreach y $track($key) { run_to_trunk m4 $net $y [list $x_array $x_array_end] 0.2 }
}
foreach key [array names bus_reach] {
    lassign [split $key ,] ys net
    run_to_trunk m4 $net $ys $bus_reach($key) 0.6
}

set index 1
foreach net {inp inn outp outn rinp rinn routp routn itune en vcm vdd vss} {
    set xt $trunk($net)
    rect m3 [expr {$xt - 0.3}] [expr {$trunk_low($net) - 0.3}] [expr {$xt + 0.3}] [expr {$y_top + 2.0}]
    label_on metal3 $net [expr {$xt - 0.3}] [expr {$y_top + 1.0}] [expr {$xt + 0.3}] [expr {$y_top + 2.0}] $index
    incr index
}
foreach net {xp xn rxp rxn} {
    set xt $trunk($net)
    rect m3 [expr {$xt - 0.3}] [expr {$trunk_low($net) - 0.3}] [expr {$xt + 0.3}] [expr {$trunk_high($net) + 0.3}]
}

select top cell
expand
gds write [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "core.raw.gds"}]
quit -noprompt
