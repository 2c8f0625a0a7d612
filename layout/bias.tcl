# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

set top bias
source [file join [file dirname [info script]] common.tcl]

# m2 track from a trunk or from x1 to x2, dropped onto the trunk where the net has one
proc track {net x1 x2 y} {
    global trunk vias
    if {[info exists trunk($net)]} {
        set x1 [expr {$trunk($net) - 0.3}]
        via via2 $trunk($net) $y 0.28
        lappend vias($net) $y
    }
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# tap strip from the rail's trunk to xend, centred on y
proc tap {y xend rail diff contact} {
    global trunk vias xstart
    rect $diff [expr {$xstart - 1.0}] [expr {$y - 0.205}] $xend [expr {$y + 0.205}]
    rect locali [expr {$xstart - 0.96}] [expr {$y - 0.085}] [expr {$xend - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$xstart - 0.88}] [expr {$y - 0.085}] [expr {$xend - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$xstart - 0.88}] [expr {$y - 0.085}] [expr {$xend - 0.12}] [expr {$y + 0.085}]
    rect metal1 $trunk($rail) [expr {$y - 0.115}] [expr {$xend - 0.06}] [expr {$y + 0.115}]
    foreach layer {metal1 metal2} { via $layer $trunk($rail) $y 0.4 }
    via via1 $trunk($rail) $y 0.26
    via via2 $trunk($rail) $y 0.28
    lappend vias($rail) $y
    return [expr {$y + 0.205}]
}

# one row of transistors {cell {source drain gate}} on the previous row's top:
# sources and drains dropped onto m2 tracks below, gates onto tracks above, a tap strip on top
proc row {ybase units below above tap} {
    global geom xstart
    set y [expr {$ybase + 0.5 * [llength $below] + 0.6}]
    set x $xstart
    set previous {}
    set pins {}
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
        set sx [expr {$x + $dx1 + 0.085}]
        set dx [expr {$x + $dx2 - 0.085}]
        lappend pins [list $sx $ymid down $source]
        if {$source eq $drain && $drain eq $gate} {
            # dummy: gate and drain shorted to the source over its top
            rect metal1 [expr {$sx - 0.115}] [expr {$y0 + $dy2 - 0.1}] [expr {$dx + 0.115}] [expr {$y0 + $gy2 + 0.03}]
        } else {
            lappend pins [list $dx $ymid down $drain]
            lappend pins [list [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$y0 + ($gy1 + $gy2) / 2.0}] up $gate]
        }
    }
    set xend [expr {$x + [dict get $previous x2]}]

    set ytop $y
    foreach pin $pins {
        lassign $pin px py side
        if {$side eq "up"} { set ytop [expr {max($ytop, $py + 0.6)}] }
    }
    set i 0
    foreach net $below { set level(down,$net) [expr {$y - 0.6 - 0.5 * $i}]; incr i }
    set i 0
    foreach net $above { set level(up,$net) [expr {$ytop + 0.5 * $i}]; incr i }

    # strips from the contacts to their tracks
    foreach pin $pins {
        lassign $pin px py side net
        set ty $level($side,$net)
        set end [expr {$side eq "down" ? -0.2 : 0.2}]
        rect metal1 [expr {$px - 0.13}] [expr {min($py, $ty + $end)}] [expr {$px + 0.13}] [expr {max($py, $ty + $end)}]
        via via1 $px $ty 0.26
        lappend xs($side,$net) $px
    }
    foreach key [array names xs] {
        set net [lindex [split $key ,] 1]
        track $net [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.3}] $level($key)
    }
    return [list $xend [tap [expr {$ytop + 0.5 * [llength $above] + 0.4}] $xend {*}$tap]]
}

# resistors laid along x and stacked {cell left right}; a local net is jumped
# on metal1 to the neighbour below, any other end runs on m2 to its trunk
proc bank {ybase resistors local tap} {
    global geom xstart
    set y [expr {$ybase + 1.5}]
    set xend $xstart
    set previous {}
    foreach resistor $resistors {
        lassign $resistor cell left right
        lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
        set x [expr {$xstart - $hy1}]
        getcell $cell 90 child 0 0 parent [u $x] [u $y]
        set xl [expr {$x + $hy1 + 0.6}]
        set xr [expr {$x + $hy2 - 0.6}]
        set xend [expr {max($xend, $x + $hy2)}]
        foreach {net xh dy} [list $left $xl 0.35 $right $xr -0.35] {
            if {$net ni $local} {
                rect metal1 [expr {$xh - 0.2}] [expr {$y + $dy - 0.2}] [expr {$xh + 0.2}] [expr {$y + $dy + 0.2}]
                via via1 $xh [expr {$y + $dy}] 0.26
                track $net 0 [expr {$xh + 0.3}] [expr {$y + $dy}]
            } elseif {$net in [lrange $previous 1 2]} {
                rect metal1 [expr {$xh - 0.2}] [lindex $previous 0] [expr {$xh + 0.2}] $y
            }
        }
        set previous [list $y $left $right]
        set y [expr {$y + 2.8}]
    }
    return [tap [expr {$y - 1.0}] $xend {*}$tap]
}

# mim turned half round, so both plates are reached from the left on metal4
proc mim {cell x y bottom top} {
    global geom trunk vias
    getcell $cell 180 child 0 0 parent [u $x] [u $y]
    lassign [dict get $geom($cell) strip] sx1 sy1 sx2 sy2
    lassign [dict get $geom($cell) plate] px1 py1 px2 py2
    rect metal4 [expr {$trunk($bottom) - 0.25}] [expr {$y - 0.25}] [expr {$x - $sx1}] [expr {$y + 0.25}]
    via via3 $trunk($bottom) $y 0.32
    lappend vias($bottom) $y
    set xp [expr {$x - $px2 + 1.0}]
    set yp [expr {$y - $py1 + 1.5}]
    rect metal4 $xp [expr {$y - $py1 - 0.5}] [expr {$xp + 1.0}] [expr {$yp + 0.25}]
    rect metal4 [expr {$trunk($top) - 0.25}] [expr {$yp - 0.25}] [expr {$xp + 1.0}] [expr {$yp + 0.25}]
    via via3 $trunk($top) $yp 0.32
    lappend vias($top) $yp
}

cellname create bias
load bias

# trunks on metal3, one a net, down the left side
set nets {vss vdd ib_lna ib_mix ib_lo vpg vgn vn1 vn2a vn2b vn2c vn2d vrs vp3 vp4 vp5 vp6 vx vr vpl vcs vq st}
set i 0
foreach net $nets { set trunk($net) [expr {0.5 + 0.75 * $i}]; incr i }
set xstart [expr {$trunk(st) + 1.8}]

# kit devices, unit sizes of the mirrors
set pu [device pfet_01v8 w 8 l 1 nf 1 topc 1 botc 0]
set nu [device nfet_01v8 w 10 l 1 nf 1 topc 1 botc 0]
set ku [device nfet_01v8 w 8 l 1 nf 1 topc 1 botc 0]
set cu [device nfet_01v8 w 4 l 0.5 nf 1 topc 1 botc 0]
set ma [device nfet_01v8 w 0.84 l 3 nf 1 topc 1 botc 0]
set ms1 [device nfet_01v8 w 0.42 l 1 nf 1 topc 1 botc 0]
set ms2 [device nfet_01v8 w 2 l 0.5 nf 1 topc 1 botc 0]
set m7 [device pfet_01v8 w 4 l 1 nf 1 topc 1 botc 0]
set ms3 [device pfet_01v8 w 0.42 l 20 nf 1 topc 1 botc 0]
set iu [device pfet_01v8 w 8 l 2 nf 1 topc 1 botc 0]
set vu [device nfet_01v8 w 4.4 l 2 nf 1 topc 1 botc 0]
set r2 [device res_high_po_1p41 w 1.41 l 36.75]
set cap [device cap_mim_m3_1 w 20 l 20]
set ptap {vss psd psc}
set ntap {vdd nsd nsc}

# resistors of one size: rs, r2 in four units, the three units of the supply sense, the eight of r1,
# dummies at both ends
set resistors [list [list $r2 vss vss] [list $r2 vcs vss] [list $r2 vr vr1] [list $r2 vr2 vr1] \
                   [list $r2 vr2 vr3] [list $r2 vss vr3] [list $r2 vdd vv1] [list $r2 vv2 vv1] [list $r2 vv2 vq]]
for {set k 0} {$k < 8} {incr k} { lappend resistors [list $r2 vrs vss] }
lappend resistors [list $r2 vss vss]
set ytop [bank 1.0 $resistors {vr1 vr2 vr3 vv1 vv2} $ptap]

# ir-constant loop and start-up, nmos
set units [list [list $ma {vss vx vr}] [list $cu {vcs vpl vx}] [list $cu {vcs vpl vx}] \
               [list $ms1 {vss vpg st}] [list $ms2 {vss st vgn}]]
lassign [row $ytop $units {vss vx vcs vpl vpg st} {vr vx st vgn} $ptap] xend ytop
set ycx [expr {$ytop + 8.0}]

# supply sense, the sink units either side of their diode
set units [list [list $vu {vss vss vss}] [list $vu {vss ib_mix vq}] [list $vu {vss vq vq}] \
               [list $vu {vss ib_mix vq}] [list $vu {vss vss vss}]]
lassign [row $ytop $units {vss ib_mix vq} {vq} $ptap] xend ytop

# constant-gm core, two equal rows, each unit mirrored about the row centre
for {set k 0} {$k < 2} {incr k} {
    set units [list [list $nu {vss vss vss}]]
    foreach name {a b 1 c d d c 1 b a} {
        if {$name eq "1"} { lappend units [list $nu {vss vn1 vgn}] } else { lappend units [list $nu "vrs vn2$name vgn"] }
    }
    lappend units [list $nu {vss vss vss}]
    lassign [row $ytop $units {vss vrs vn1 vn2a vn2b vn2c vn2d} {vgn} $ptap] xend ytop
}

# self-cascodes of the core, common centroid
set units [list [list $ku {vss vss vss}]]
foreach name {a b c 1 d d 1 c b a} {
    if {$name eq "1"} { lappend units [list $ku {vn1 vgn vgn}] } else { lappend units [list $ku "vn2$name vpg vgn"] }
}
lappend units [list $ku {vss vss vss}]
lassign [row $ytop $units {vss vn1 vn2a vn2b vn2c vn2d vgn vpg} {vgn} $ptap] xend ytop

# pmos of the ir-constant loop and the start-up pull-up
set nwell_bottom [expr {$ytop + 0.6}]
set units [list [list $m7 {vdd vp7 vpg}] [list $m7 {vp7 vx vpg}] [list $ms3 {vdd st vss}]]
lassign [row $ytop $units {vdd vp7 vx st} {vpg vss} $ntap] xend ytop
set nwell_end $xend

# ir-constant output mirror, m8 m9 m10 m11 in two rows, the second the first reversed
set order {ib_mix ib_lo ib_mix ib_lo ib_mix vpl vr ib_mix ib_lo ib_mix ib_lo}
foreach names [list $order [lreverse $order]] {
    set units [list [list $iu {vdd vdd vdd}]]
    foreach name $names { lappend units [list $iu "vdd $name vpl"] }
    lappend units [list $iu {vdd vdd vdd}]
    lassign [row $ytop $units {vdd ib_lo ib_mix vpl vr} {vpl} $ntap] xend ytop
    set nwell_end [expr {max($nwell_end, $xend)}]
}
set yc1 [expr {$ytop + 12.0}]

# constant-gm mirrors, m3 to m6 in three rows and their self-cascodes in three more, every device
# centred on its three rows: the middle row is symmetric and the outer two are each other reversed
set first {vp5 vp3 vp4 vp6 vp5 vp3 vp4 vp5 vp3 vp4 vp5 vp3 vp4 vp5 vp6 vp3 vp4 vp5}
set half {vp3 vp4 vp5 vp6 vp3 vp4 vp5 vp3 vp4}
set orders [list $first [concat $half [lreverse $half]] [lreverse $first]]
foreach order $orders {
    set units [list [list $pu {vdd vdd vdd}]]
    foreach name $order { lappend units [list $pu "vdd $name vpg"] }
    lappend units [list $pu {vdd vdd vdd}]
    lassign [row $ytop $units {vdd vp3 vp4 vp5 vp6} {vpg} $ntap] xend ytop
    set nwell_end [expr {max($nwell_end, $xend)}]
}
array set drain {vp3 vgn vp4 vpg vp5 ib_lna vp6 ib_mix}
foreach order $orders {
    set units [list [list $pu {vdd vdd vdd}]]
    foreach name $order { lappend units [list $pu "$name $drain($name) vpg"] }
    lappend units [list $pu {vdd vdd vdd}]
    lassign [row $ytop $units {vdd vp3 vp4 vp5 vp6 vgn vpg ib_lna ib_mix} {vpg} $ntap] xend ytop
    set nwell_end [expr {max($nwell_end, $xend)}]
}
rect nwell [expr {$xstart - 1.5}] $nwell_bottom [expr {$nwell_end + 0.5}] [expr {$ytop + 0.5}]

# mims over the nmos rows and over the pmos mirrors
mim $cap [expr {$xstart + 13.0}] $ycx vss vx
mim $cap [expr {$xstart + 13.0}] $yc1 vdd vpg

# trunks, ports labelled at their tops
foreach net $nets {
    set ys [lsort -real $vias($net)]
    rect metal3 [expr {$trunk($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$trunk($net) + 0.2}] [expr {$ytop + 1.0}]
}
foreach net {vdd vss ib_lna ib_mix ib_lo} {
    box values [u [expr {$trunk($net) - 0.2}]] [u $ytop] [u [expr {$trunk($net) + 0.2}]] [u [expr {$ytop + 1.0}]]
    label $net FreeSans [u 0.3] 90 0 0 c metal3
    port make
}

gds write $out/bias.gds
quit -noprompt
