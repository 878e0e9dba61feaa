# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes $env(CORE_GDS) (default build/layout/core.raw.gds); layout/fixup.py adds the rhigh implants after it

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

# rhigh as series segments of the schematic's length, joined by metal1 at alternate ends;
# both ends come out on the left, the first through a metal1 tail under the others
proc rhigh {x y w l segments first last up} {
    set gap 0.8
    set xl [expr {$x + 1.4}]
    set xr [expr {$xl + $l}]
    for {set i 0} {$i < $segments} {incr i} {
        set y1 [expr {$y + $i * ($w + $gap)}]
        set y2 [expr {$y1 + $w}]
        rect poly [expr {$xl - 0.43}] $y1 [expr {$xr + 0.43}] $y2
        rect xres $xl $y1 $xr $y2
        rect m1 [expr {$xl - 0.41}] [expr {$y1 + 0.02}] [expr {$xl - 0.15}] [expr {$y2 - 0.02}]
        rect pc [expr {$xl - 0.36}] [expr {$y1 + 0.07}] [expr {$xl - 0.20}] [expr {$y2 - 0.07}]
        rect m1 [expr {$xr + 0.15}] [expr {$y1 + 0.02}] [expr {$xr + 0.41}] [expr {$y2 - 0.02}]
        rect pc [expr {$xr + 0.20}] [expr {$y1 + 0.07}] [expr {$xr + 0.36}] [expr {$y2 - 0.07}]
        if {$i > 0} {
            if {$i % 2} { set xj [expr {$xr + 0.15}] } else { set xj [expr {$xl - 0.41}] }
            rect m1 $xj [expr {$y1 - $gap - 0.1}] [expr {$xj + 0.26}] [expr {$y1 + 0.1}]
        }
    }
    rect m1 [expr {$x + 0.07}] [expr {$y + 0.02}] [expr {$xl - 0.15}] [expr {$y + $w - 0.02}]
    set top [expr {$y + $segments * ($w + $gap) - $gap}]
    stub $up $first [expr {$x + 0.15}] [expr {$y + $w - 0.02}]
    stub $up $last [expr {$xl - 0.28}] [expr {$top - 0.02}]
    return [list [expr {$xr + 1.0}] $top]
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

# unit ota, sizes exactly those of xschem/ota.sch; dummies at both row ends, a tie beside every device
build_cell ota {inp inn outp outn itail en vdd vss} {
    {tie vss} {dn vss vss vss 4 4} {tie vss}
    {M8 sinkn itail vss 4 16} {tie vss} {M10 outn vcas sinkn 4 4} {tie vss}
    {M6 leg itail legs 4 16} {tie vss} {M15 legs en vss 4 0.13} {M7 ptail vcas leg 4 4} {tie vss}
    {M13 vcas vcas stack 4 16} {tie vss} {M14 stack stack vss 4 16} {tie vss}
    {M11 outp vcas sinkp 4 4} {tie vss} {M9 sinkp itail vss 4 16} {tie vss}
    {dn vss vss vss 4 4} {tie vss}
} {
    {tie s1} {M1 outn inp s1 2 8} {tie s1} {well}
    {tie s2} {M2 outp inn s2 2 8} {tie s2} {well}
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

foreach name {ota cmfb} { load $name; gds write $name.gds }
