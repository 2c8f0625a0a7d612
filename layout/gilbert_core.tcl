# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gilbert_core.tcl

# if load unit length, set at integration from the lna gain
set load_length 14.3

set top gilbert_core
source [file join [file dirname [info script]] common.tcl]

# track and trunk widths, wider where the mixer current flows
proc width {net} {
    global wide
    return [expr {[info exists wide($net)] ? $wide($net) : 0.3}]
}
proc trunkwidth {net} {
    global wide
    return [expr {[info exists wide($net)] ? $wide($net) : 0.4}]
}

# the quad's common-source and gate nets run a metal higher, on m3 tracks and m4 trunks, to
# keep their capacitance low: on x_p and x_n it shunts the rf current at the lo crossing
proc raised {net} { return [expr {$net in {x_p x_n lo_p lo_n}}] }

# track from x1 to x2 on m2, or m3 if raised, carried on to every trunk of its net
proc track {net x1 x2 y} {
    global trunk vias
    set w [width $net]
    if {[info exists trunk($net)]} {
        set s [expr {min($w, [trunkwidth $net]) - 0.02}]
        foreach xt $trunk($net) {
            set x1 [expr {min($x1, $xt - $s / 2 - 0.16)}]
            set x2 [expr {max($x2, $xt + $s / 2 + 0.16)}]
            via [expr {[raised $net] ? "via3" : "via2"}] $xt $y [expr {[raised $net] ? max($s, 0.32) : $s}]
            lappend vias($net) $y
        }
    }
    rect [expr {[raised $net] ? "metal3" : "metal2"}] $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc span {units} {
    global geom
    set total [expr {0.35 * ([llength $units] - 1)}]
    foreach unit $units {
        set g $geom([lindex $unit 0])
        set total [expr {$total + [dict get $g x2] - [dict get $g x1]}]
    }
    return $total
}

# tap strip from xl to xr centred on y, tied to both vss trunks
proc tap {y xl xr} {
    global trunk vias
    rect psd [expr {$xl - 1.0}] [expr {$y - 0.205}] [expr {$xr + 1.0}] [expr {$y + 0.205}]
    rect locali [expr {$xl - 0.96}] [expr {$y - 0.085}] [expr {$xr + 0.96}] [expr {$y + 0.085}]
    rect psc [expr {$xl - 0.88}] [expr {$y - 0.085}] [expr {$xr + 0.88}] [expr {$y + 0.085}]
    rect viali [expr {$xl - 0.88}] [expr {$y - 0.085}] [expr {$xr + 0.88}] [expr {$y + 0.085}]
    lassign [lsort -real $trunk(vss)] left right
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    foreach xt $trunk(vss) {
        foreach layer {metal1 metal2} { via $layer $xt $y 0.4 }
        via via1 $xt $y 0.26
        via via2 $xt $y 0.28
        lappend vias(vss) $y
    }
    return [expr {$y + 0.205}]
}

# one row of transistors {cell {source drain gate}}, centred on the axis over ybase:
# sources and drains dropped onto m2 tracks below, gates onto tracks above, a tap strip on top
proc row {ybase units below above} {
    global geom levels
    array unset levels
    # the quad's common-source nets keep apart from their neighbours
    set depth 0.25
    set previous {}
    foreach net $below {
        set gap [expr {$net in {x_p x_n} || $previous in {x_p x_n} ? 0.5 : 0.2}]
        set depth [expr {$depth + $gap + [width $net]}]
        set offset($net) [expr {$depth - [width $net] / 2}]
        set previous $net
    }
    set y [expr {$ybase + 0.35 + $depth}]
    foreach net $below { set levels(down,$net) [expr {$y - $offset($net)}] }

    set xleft [expr {-[span $units] / 2.0}]
    set x [expr {$xleft - [dict get $geom([lindex $units 0 0]) x1]}]
    set previous {}
    set pins {}
    set dummies {}
    foreach unit $units {
        lassign $unit cell nets
        set g $geom($cell)
        if {$previous ne {}} { set x [expr {$x + [dict get $previous x2] - [dict get $g x1] + 0.35}] }
        set previous $g
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        lassign [dict get $g gate] gx1 gy1 gx2 gy2
        set y0 [expr {$y - $dy1}]
        getcell $cell child 0 0 parent [u $x] [u $y0]
        lassign $nets source drain gate
        set ymid [expr {$y0 + ($dy1 + $dy2) / 2.0}]
        set columns [lmap c [dict get $g columns] { expr {$x + $c} }]
        if {$source eq $drain && $drain eq $gate} {
            # dummy: every terminal shorted over its top and taken up to the tap strip
            rect metal1 [expr {[lindex $columns 0] - 0.115}] [expr {$y0 + $dy2 - 0.1}] \
                [expr {[lindex $columns end] + 0.115}] [expr {$y0 + $gy2 + 0.03}]
            lappend dummies [list [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$y0 + $gy2}]]
        } else {
            set k 0
            foreach c $columns {
                lappend pins [list $c $ymid down [expr {$k % 2 ? $drain : $source}]]
                incr k
            }
            lappend pins [list [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$y0 + ($gy1 + $gy2) / 2.0}] up $gate]
        }
        # the generator leaves the fingers' gate contacts apart
        if {[llength $columns] > 2} {
            rect metal1 [expr {$x + $gx1}] [expr {$y0 + $gy1 - 0.03}] [expr {$x + $gx2}] [expr {$y0 + $gy2 + 0.03}]
        }
    }
    set xend [expr {$x + [dict get $previous x2]}]

    set ytop $y
    foreach pin $pins {
        lassign $pin px py side
        if {$side eq "up"} { set ytop [expr {max($ytop, $py + 0.6)}] }
    }
    # signal gates on a wider pitch, against their coupling to each other and to vb
    set pitch [expr {[lindex $above 0] in {g_p lo_p} ? 0.9 : 0.5}]
    set i 0
    foreach net $above { set levels(up,$net) [expr {$ytop + $pitch * $i}]; incr i }

    # strips from the contacts to their tracks
    foreach pin $pins {
        lassign $pin px py side net
        set ty $levels($side,$net)
        set end [expr {$side eq "down" ? -0.2 : 0.2}]
        rect metal1 [expr {$px - 0.13}] [expr {min($py, $ty + $end)}] [expr {$px + 0.13}] [expr {max($py, $ty + $end)}]
        via via1 $px $ty 0.26
        if {[raised $net]} {
            via metal2 $px $ty 0.4
            via via2 $px $ty 0.28
        }
        lappend xs($side,$net) $px
    }
    foreach key [array names xs] {
        set net [lindex [split $key ,] 1]
        track $net [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.3}] $levels($key)
    }
    set ytap [expr {$ytop + $pitch * [llength $above] + 0.4}]
    foreach dummy $dummies {
        lassign $dummy px py
        rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $ytap
    }
    return [tap $ytap $xleft $xend]
}

# resistor laid along x, centred on x y, its heads {net offset} joined to m2 tracks
proc lying {cell x y left right} {
    global geom
    lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
    getcell $cell 90 child 0 0 parent [u $x] [u $y]
    foreach {end xh} [list $left [expr {$x + $hy1 + 0.6}] $right [expr {$x + $hy2 - 0.6}]] {
        lassign $end net dy
        rect metal1 [expr {$xh - 0.2}] [expr {$y + $dy - 0.2}] [expr {$xh + 0.2}] [expr {$y + $dy + 0.2}]
        via via1 $xh [expr {$y + $dy}] 0.26
        if {[raised $net]} {
            via metal2 $xh [expr {$y + $dy}] 0.4
            via via2 $xh [expr {$y + $dy}] 0.28
        }
        track $net [expr {$xh - 0.3}] [expr {$xh + 0.3}] [expr {$y + $dy}]
    }
}

# two equal resistors end to end, mirrored about the axis, outer ends to their own sides
proc pair {ybase cell left inner right} {
    global geom
    lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
    set y [expr {$ybase + 1.0}]
    set x [expr {0.7 + $hy2}]
    lying $cell [expr {-$x}] $y [list $left 0.25] [list $inner -0.25]
    lying $cell $x $y [list $inner -0.25] [list $right 0.25]
    return [expr {$y + 0.8}]
}

# resistors along x from xl, stacked upwards {cell left right}
proc bank {ybase xl resistors} {
    global geom
    set y [expr {$ybase + 1.0}]
    foreach resistor $resistors {
        lassign $resistor cell left right
        lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
        lying $cell [expr {$xl - $hy1}] $y [list $left 0.25] [list $right -0.25]
        set y [expr {$y + 1.6}]
    }
    return [expr {$y - 0.8}]
}

# upright resistors side by side, tops on a vdd bar; bottoms dropped onto tracks below,
# a dummy shorted over its body
proc loads {ybase cell nets} {
    global geom
    lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
    lassign [dict get $geom($cell) body] bx1 by1 bx2 by2
    set pitch [expr {$hx2 - $hx1 + 1.39}]
    set tracks [lsort -unique [lsearch -all -inline -not $nets vdd]]
    set y [expr {$ybase + 0.6 + 0.8 * [llength $tracks] - $hy1}]
    set i 0
    foreach net $tracks {
        set levels($net) [expr {$ybase + 0.6 + 0.8 * $i + [width $net] / 2}]
        incr i
    }
    set x [expr {-$pitch * ([llength $nets] - 1) / 2.0}]
    foreach net $nets {
        getcell $cell child 0 0 parent [u $x] [u $y]
        set bottom [expr {$y + ($hy1 + $by1) / 2.0}]
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] [expr {$y + $by2 + 0.5}]
        } else {
            rect metal1 [expr {$x - 0.3}] [expr {$levels($net) - 0.2}] [expr {$x + 0.3}] $bottom
            via via1 $x $levels($net) 0.26
            lappend xs($net) $x
        }
        set x [expr {$x + $pitch}]
    }
    foreach net $tracks {
        track $net [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.3}] $levels($net)
    }

    # vdd bar over the top heads, up to metal3 for the port
    set xl [expr {-$pitch * ([llength $nets] - 1) / 2.0 + $hx1}]
    set top [expr {$y + ($hy2 + $by2) / 2.0}]
    rect metal1 $xl [expr {$top - 0.6}] [expr {-$xl}] [expr {$top + 0.6}]
    rect via1 [expr {$xl + 0.3}] [expr {$top - 0.5}] [expr {-$xl - 0.3}] [expr {$top + 0.5}]
    rect via2 [expr {$xl + 0.3}] [expr {$top - 0.5}] [expr {-$xl - 0.3}] [expr {$top + 0.5}]
    box values [u [expr {$xl + 0.3}]] [u [expr {$top - 0.5}]] [u [expr {-$xl - 0.3}]] [u [expr {$top + 0.5}]]
    label vdd FreeSans [u 0.5] 0 0 0 c metal3
    port make
    return [expr {$y + $hy2}]
}

# mim turned half round, both plates reached from the left trunks on metal4
proc mim {cell x y bottom top} {
    global geom trunk vias
    getcell $cell 180 child 0 0 parent [u $x] [u $y]
    lassign [dict get $geom($cell) strip] sx1 sy1 sx2 sy2
    lassign [dict get $geom($cell) plate] px1 py1 px2 py2
    set xb [lindex $trunk($bottom) 0]
    set xt [lindex $trunk($top) 0]
    rect metal4 [expr {$xb - 0.25}] [expr {$y - 0.25}] [expr {$x - $sx1}] [expr {$y + 0.25}]
    via via3 $xb $y 0.32
    lappend vias($bottom) $y
    set xp [expr {$x - $px2 + 1.0}]
    set yp [expr {$y - $py1 + 1.5}]
    rect metal4 $xp [expr {$y - $py1 - 0.5}] [expr {$xp + 1.0}] [expr {$yp + 0.25}]
    rect metal4 [expr {$xt - 0.25}] [expr {$yp - 0.25}] [expr {$xp + 1.0}] [expr {$yp + 0.25}]
    via via3 $xt $yp 0.32
    lappend vias($top) $yp
}

# mim beside the trunks of side (-1 left, 1 right), its top edge at ytop: the bottom-plate
# strip faces out, the top plate is reached on metal4 at yg and the bottom plate on metal3
# from the outer vss trunk, unless it is a port
proc sidemim {cell side ytop yg bottom top} {
    global geom trunk vias
    lassign [dict get $geom($cell) bottom] mx1 my1 mx2 my2
    lassign [dict get $geom($cell) plate] px1 py1 px2 py2
    set edge [lindex [lsort -real $trunk(vss)] [expr {$side < 0 ? 0 : 1}]]
    set x [expr {$edge + $side * (2.4 + $mx2)}]
    set y [expr {$ytop - $my2}]
    set xt [lindex $trunk($top) 0]
    if {$side < 0} {
        getcell $cell 180 child 0 0 parent [u $x] [u $y]
        rect metal4 [expr {$x - $px1 - 1.0}] [expr {$yg - 0.5}] [expr {$xt + 0.25}] [expr {$yg + 0.5}]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
        rect metal4 [expr {$xt - 0.25}] [expr {$yg - 0.5}] [expr {$x + $px1 + 1.0}] [expr {$yg + 0.5}]
    }
    via via3 $xt $yg 0.32
    lappend vias($top) $yg
    if {$bottom eq "vss"} {
        set xp [expr {$x - $side * ($mx2 - 0.5)}]
        rect metal3 [expr {min($edge, $xp)}] [expr {$y - 1.0}] [expr {max($edge, $xp)}] [expr {$y + 1.0}]
        lappend vias(vss) $y
    } else {
        lassign [dict get $geom($cell) strip] sx1 sy1 sx2 sy2
        set xs [expr {$x + $side * $sx2}]
        set xo [expr {$xs + $side * 1.0}]
        rect metal4 [expr {min($xo, $x + $side * $sx1)}] [expr {$y - 0.5}] [expr {max($xo, $x + $side * $sx1)}] [expr {$y + 0.5}]
        box values [u [expr {min($xo, $xs)}]] [u [expr {$y - 0.5}]] [u [expr {max($xo, $xs)}]] [u [expr {$y + 0.5}]]
        label $bottom FreeSans [u 0.3] 0 0 0 c metal4
        port make
    }
}

cellname create gilbert_core
load gilbert_core

# kit devices: the short-channel devices in single fingers, because the generator alternates
# their gate contacts top and bottom, and the tail units at 8 um a finger
set qf [device nfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 0]
set rf [device nfet_01v8 w 3 l 0.15 nf 1 topc 1 botc 0]
set tu [device nfet_01v8 w 8 l 0.5 nf 4 topc 1 botc 0]
set load [device res_high_po_5p73 w 5.73 l $load_length]
set rg [device res_high_po_0p35 w 0.35 l 9.42]
set rav [device res_high_po_0p35 w 0.35 l 8.98]
set rx [device res_high_po_0p35 w 0.35 l 26.52]
set rs [device res_high_po_0p35 w 0.35 l 6.78]
set cc [device cap_mim_m3_1 w 18 l 18]
set c30 [device cap_mim_m3_1 w 30 l 30]
set cvb [device cap_mim_m3_1 w 20 l 20]
set ccm [device cap_mim_m3_1 w 10 l 10]

# device rows, each mirrored about the axis, two fingers a quad and rf pair unit
set dummy {vss vss vss}
array set quadnets {1 {x_p if_p lo_p} 2 {x_p if_n lo_n} 3 {x_n if_n lo_p} 4 {x_n if_p lo_n} d {vss vss vss}}
set quadrows {}
foreach order {{d 1 2 3 4 4 3 2 1 d} {d 4 3 2 1 1 2 3 4 d}} {
    set units {}
    foreach name $order { lappend units [list $qf $quadnets($name)] [list $qf $quadnets($name)] }
    lappend quadrows $units
}

set rfrow [list [list $rf $dummy]]
foreach name {p n n p p n n p c p n n p p n n p} {
    switch $name {
        p { lappend rfrow [list $rf {tail x_p g_p}] [list $rf {tail x_p g_p}] }
        n { lappend rfrow [list $rf {tail x_n g_n}] [list $rf {tail x_n g_n}] }
        c { foreach k {1 2 3} { lappend rfrow [list $rf {ref_d ib vb}] } }
    }
}
lappend rfrow [list $rf $dummy]

set tailrows {}
foreach centre {{vss vt vt} {vss ref_d ib}} {
    set units [list [list $tu $dummy]]
    foreach k {1 2 3} { lappend units [list $tu {vss tail ib}] }
    lappend units [list $tu $centre]
    foreach k {1 2 3} { lappend units [list $tu {vss tail ib}] }
    lappend units [list $tu $dummy]
    lappend tailrows $units
}

# trunks on metal3 beside the rows, the p side on the left and the n side mirrored on the right
array set wide {tail 0.8 vss 0.8 x_p 0.4 x_n 0.4 lo_p 0.4 lo_n 0.4 if_p 0.6 if_n 0.6}
set half [expr {max([span [lindex $tailrows 0]], [span $rfrow], \
    6 * ([dict get $geom($load) x2] - [dict get $geom($load) x1]) + 5 * 1.39) / 2.0 + 1.2}]
foreach {side nets} {-1 {tail if_p g_p vb locm ref_d ib vt vss} 1 {tail if_n g_n vss}} {
    set x $half
    set previous 0
    foreach net $nets {
        set w [trunkwidth $net]
        set x [expr {$x + $previous / 2 + 0.4 + $w / 2}]
        lappend trunk($net) [expr {$side * $x}]
        set previous $w
    }
}

# the quad's common-source nets rise straight from the rf pair, and its gate nets run up to
# their ports, over the quad
set trunk(x_p) -3.0
set trunk(x_n) 3.0
set trunk(lo_p) -7.0
set trunk(lo_n) 7.0

# vb divider, dummies beside
set ytop [bank 0.0 [expr {-$half + 1.2}] [list [list $rx vss vss] [list $rx vt vb] [list $rs locm vb] [list $rs vss vss]]]
set ytop [tap [expr {$ytop + 0.6}] [expr {-$half + 1.2}] [expr {$half - 1.2}]]

# tail mirror, md and mref each centred in a row of tail units
set ytop [row $ytop [lindex $tailrows 0] {vss tail vt} {ib vt}]
set ytop [row $ytop [lindex $tailrows 1] {vss tail ref_d} {ib}]

# tail decoupling over the tail rows and the divider
mim $c30 0.0 [expr {$ytop - 2.25 + [lindex [dict get $geom($c30) plate] 1]}] vss tail

# rf pair, common centroid about its replica mc
set ytop [row $ytop $rfrow {x_p tail x_n ib ref_d} {g_p vb g_n}]
set ygate $levels(up,g_p)
set ytop [pair $ytop $rg g_p vb g_n]
set ytop [tap [expr {$ytop + 0.5}] -15.0 15.0]

# switching quad, two rows in opposite order
foreach units $quadrows {
    set ytop [row $ytop $units {if_n x_n x_p if_p} {lo_p lo_n}]
}

# lo common mode
set ytop [pair $ytop $rav lo_p locm lo_n]

# if loads, interleaved
set ytop [loads $ytop $load {vdd if_p if_n if_n if_p vdd}]

# rf coupling on the left, its bottom plate the rf pin, and mrfn's gate decoupling mirrored
# on the right, both level with the gate tracks
set ycc [expr {$ygate + [lindex [dict get $geom($cc) bottom] 3]}]
sidemim $cc -1 $ycc $ygate rf g_p
sidemim $c30 1 [expr {$ygate + [lindex [dict get $geom($c30) bottom] 3]}] $ygate vss g_n

# vb and lo common mode decoupling above the rf coupling
set ycap [expr {$ycc + 2.0 + 2 * [lindex [dict get $geom($cvb) bottom] 3]}]
sidemim $cvb -1 $ycap [expr {$ycap - 2.0}] vss vb
set ycap [expr {$ycap + 2.0 + 2 * [lindex [dict get $geom($ccm) bottom] 3]}]
sidemim $ccm -1 $ycap [expr {$ycap - 2.0}] vss locm

# trunks, ports labelled at their tops and probed nets at their middles
set ports {vss ib lo_p lo_n if_p if_n}
set ytop [expr {max($ytop, $ycap)}]
foreach net [array names trunk] {
    set ys [lsort -real $vias($net)]
    set w [expr {[trunkwidth $net] / 2}]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {$net in $ports ? $ytop + 1.0 : [lindex $ys end] + 0.3}]
    set layer [expr {[raised $net] ? "metal4" : "metal3"}]
    foreach xt $trunk($net) {
        rect $layer [expr {$xt - $w}] $y1 [expr {$xt + $w}] $y2
    }
    set xt [lindex $trunk($net) 0]
    if {$net in $ports} {
        box values [u [expr {$xt - $w}]] [u $ytop] [u [expr {$xt + $w}]] [u [expr {$ytop + 1.0}]]
        label $net FreeSans [u 0.3] 90 0 0 c $layer
        port make
    } else {
        set ym [lindex $ys [expr {[llength $ys] / 2}]]
        box values [u [expr {$xt - $w}]] [u [expr {$ym - 0.2}]] [u [expr {$xt + $w}]] [u [expr {$ym + 0.2}]]
        label $net FreeSans [u 0.3] 90 0 0 c $layer
    }
}

gds write $out/gilbert_core.gds
quit -noprompt
