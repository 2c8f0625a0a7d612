# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

# load resistor bank and gate-source mim, set with the input network; a cp_side of 0 draws no mim
set rl_units 12
set rl_length 3.21
set cp_side 0

set top lna_core
source [file join [file dirname [info script]] common.tcl]

# contact columns of a multi-finger cell: first column, pitch, gate pads below and above, strip ends
proc columns {cell} {
    global geom
    set g $geom($cell)
    lassign [dict get $g diff] x1 y1 x2 y2
    lassign [dict get $g gate] gx1 gy1 gx2 gy2
    set nf [dict get [dict get $g args] nf]
    return [list [expr {$x1 + 0.085}] [expr {($x2 - $x1 - 0.17) / $nf}] \
                [expr {$gy1 + 0.085}] [expr {$gy2 - 0.085}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
}

# substrate tap strip from x1 to x2 (horizontal) or y1 to y2 (vertical), centred on the other;
# a vertical strip keeps its contacts clear of the horizontal ones it meets
proc tap {x1 y1 x2 y2} {
    set layers {psd 0.205 0 locali 0.085 0.04 psc 0.085 0.12 viali 0.085 0.12 metal1 0.115 0.06}
    foreach {layer half inset} $layers {
        if {$y1 == $y2} {
            rect $layer [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
        } else {
            if {$layer in {psc viali}} { set inset 0.6 }
            rect $layer [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
        }
    }
}

cellname create lna_core
load lna_core

# metal1 only over the half of each strip that carries its via1 column, drains above and sources
# below, which keeps the drain metal away from the source strap and the lower gate pads
set m1 [device nfet_01v8 w 4 l 0.15 nf 32 topc 1 botc 1 viasrc +50 viadrn -50]
set rep [device nfet_01v8 w 4 l 0.15 nf 3 topc 1 botc 1]
set rb [device res_high_po_0p69 w 0.69 l 10]
if {$cp_side > 0} {
    set cp [device cap_mim_m3_1 w $cp_side l $cp_side]
}

lassign [columns $m1] cx0 pitch pad_low pad_high strip_low strip_high

# m1 in three rows of 32 fingers: 30 active, the end fingers dummies on the source
set rows 3
set row_pitch 5.4
set xm 0.0
set ym 0.0
proc sx {j} { global xm cx0 pitch; return [expr {$xm + $cx0 + $j * $pitch}] }
proc fx {i} { global xm cx0 pitch; return [expr {$xm + $cx0 + ($i + 0.5) * $pitch}] }
set last 32

# poly sheet from x1 to x2 over a gap between rows (or beside the outer ones), holding rows of
# contacts {y first last}, each row under an li bar. A row at the fingers' ends has a contact
# over each finger from first to last; a row away from them {y dense first last} is filled from
# finger first to finger last at the 0.36 um pitch that the li contacts allow.
proc gate_sheet {x1 x2 contacts} {
    set ys [lmap row $contacts { lindex $row 0 }]
    rect poly $x1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] $x2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    foreach row $contacts {
        lassign $row y first last
        if {$first eq "dense"} {
            lassign [lrange $row 2 3] first last
            set xs {}
            set count [expr {int(([fx $last] - [fx $first]) / 0.36) + 1}]
            set start [expr {([fx $first] + [fx $last] - ($count - 1) * 0.36) / 2.0}]
            for {set i 0} {$i < $count} {incr i} { lappend xs [expr {$start + $i * 0.36}] }
        } else {
            set xs {}
            for {set i $first} {$i <= $last} {incr i} { lappend xs [fx $i] }
        }
        rect li [expr {[lindex $xs 0] - 0.165}] [expr {$y - 0.085}] [expr {[lindex $xs end] + 0.165}] [expr {$y + 0.085}]
        foreach x $xs {
            foreach layer {pc viali} {
                rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }
}

for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$ym + $k * $row_pitch}]
    getcell $m1 child 0 0 parent [u $xm] [u $y]

    # dummy fingers tied to the source over their gate pads
    rect metal1 [expr {[sx 0] - 0.115}] [expr {$y + $pad_low - 0.115}] [expr {[sx 1] + 0.115}] [expr {$y + $strip_low + 0.3}]
    rect metal1 [expr {[sx 31] - 0.115}] [expr {$y + $strip_high - 0.3}] [expr {[sx 32] + 0.115}] [expr {$y + $pad_high + 0.115}]

    # sources to the lower m2 strap, drains to the upper one, both ending 0.7 um inside the
    # diffusion, away from the gate sheets; the outer strips are sources on the generator's drain
    # side, so they get the lower half of metal1 here
    foreach j [list 0 $last] {
        rect metal1 [expr {[sx $j] - 0.115}] [expr {$y - 1.915}] [expr {[sx $j] + 0.115}] [expr {$y + 0.145}]
        rect viali [expr {[sx $j] - 0.085}] [expr {$y - 1.855}] [expr {[sx $j] + 0.085}] [expr {$y - 0.3}]
    }
    for {set j 0} {$j <= $last} {incr j} {
        set x [sx $j]
        if {$j >= 2 && $j <= 30 && $j % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$x + 0.13}] [expr {$y + 1.25}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$y - 1.25}] [expr {$x + 0.13}] [expr {$y - 0.25}]
        }
    }
    rect metal2 [expr {[sx 0] - 0.13}] [expr {$y - 1.3}] [expr {[sx $last] + 0.13}] [expr {$y - 0.2}]
    rect metal2 [expr {[sx 2] - 0.13}] [expr {$y + 0.2}] [expr {[sx 30] + 0.13}] [expr {$y + 1.3}]
}
set ytop [expr {$ym + ($rows - 1) * $row_pitch}]

# the generator contacts the fingers alternately below and above, so every gap between rows is
# filled with one poly sheet that joins the finger ends on both sides, with three rows of
# contacts, and the outer gaps get two. Every finger is then contacted at both ends. Fingers 1
# and 30 meet a sheet beside a dummy's pad through poly only, where a contact of their own would
# bring its pad too close to the dummy's.
set step [expr {($row_pitch - $pad_high + $pad_low) / 2.0}]
set y [expr {$ym + $pad_low}]
gate_sheet [expr {[fx 1] - 0.075}] [expr {[fx 30] + 0.165}] \
    [list [list $y 2 30] [list [expr {$y - $step}] dense 2 30]]
for {set k 1} {$k < $rows} {incr k} {
    set y [expr {$ym + ($k - 1) * $row_pitch + $pad_high}]
    gate_sheet [expr {[fx 1] - 0.075}] [expr {[fx 30] + 0.075}] \
        [list [list $y 1 29] [list [expr {$y + $step}] dense 1 30] [list [expr {$y + 2 * $step}] 2 30]]
}
set y [expr {$ytop + $pad_high}]
gate_sheet [expr {[fx 1] - 0.165}] [expr {[fx 30] + 0.075}] \
    [list [list $y 1 29] [list [expr {$y + $step}] dense 1 29]]

# gate bars between the rows, each pad row joined, with m2 hops over the dummies to the spines
set spine_left [expr {[sx 0] - 1.3}]
set spine_right [expr {[sx $last] + 0.7}]
proc gate_bar {x1 y1 x2 y2} {
    global spine_left spine_right
    rect metal1 $x1 $y1 $x2 $y2
    rect via1 $x1 $y1 [expr {$x1 + 0.5}] $y2
    rect via1 [expr {$x2 - 0.5}] $y1 $x2 $y2
    rect metal2 $spine_left $y1 [expr {$x1 + 0.5}] $y2
    rect metal2 [expr {$x2 - 0.5}] $y1 [expr {$spine_right + 0.6}] $y2
}
set ybar_low [expr {$ym + $pad_low - 0.615}]
gate_bar [expr {[fx 2] - 0.145}] $ybar_low [expr {[fx 30] + 0.145}] [expr {$ym + $pad_low + 0.115}]
for {set k 1} {$k < $rows} {incr k} {
    set below [expr {$ym + ($k - 1) * $row_pitch + $pad_high}]
    set above [expr {$ym + $k * $row_pitch + $pad_low}]
    gate_bar [expr {[fx 2] - 0.145}] [expr {$below - 0.115}] [expr {[fx 29] + 0.145}] [expr {$above + 0.115}]
    rect metal1 [expr {[fx 1] - 0.145}] [expr {$below - 0.115}] [fx 2] [expr {$below + $step + 0.115}]
    rect metal1 [fx 29] [expr {$above - $step - 0.115}] [expr {[fx 30] + 0.145}] [expr {$above + 0.115}]
}
set ybar_high [expr {$ytop + $pad_high + 0.615}]
gate_bar [expr {[fx 1] - 0.145}] [expr {$ytop + $pad_high - 0.115}] [expr {[fx 29] + 0.145}] $ybar_high
rect metal2 [expr {$spine_left + 0.3}] $ybar_low [expr {$spine_left + 0.6}] $ybar_high
rect metal2 $spine_right $ybar_low [expr {$spine_right + 0.3}] $ybar_high

# m3 stripes over the array, source drain source drain source, full width over their own
# net's straps and narrowed where they cross the other net's straps and the gate sheets
set x1 [expr {[sx 0] - 0.13}]
set x2 [expr {[sx $last] + 0.13}]
set stripe [expr {($x2 - $x1 - 1.6) / 5.0}]
set narrow 1.4
# the ring stays 1.5 um off the outer gate bars; nearer, it adds to the gate's capacitance
set ring_low [expr {$ybar_low - 1.5}]
set ring_high [expr {$ybar_high + 1.5}]
set ysource [expr {$ring_low - 2.5}]
set ydrain [expr {$ring_high + 0.6}]
for {set s 0} {$s < 5} {incr s} {
    set a [expr {$x1 + $s * ($stripe + 0.4)}]
    set b [expr {$a + $stripe}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$ym + $k * $row_pitch}]
        if {$s % 2 == 0} {
            rect via2 $a [expr {$y - 1.3}] $b [expr {$y - 0.2}]
            rect metal3 $a [expr {$y - 1.4}] $b [expr {$y - 0.1}]
        } else {
            rect via2 $a [expr {$y + 0.2}] $b [expr {$y + 1.3}]
            rect metal3 $a [expr {$y + 0.1}] $b [expr {$y + 1.4}]
        }
    }
    set c1 [expr {($a + $b - $narrow) / 2.0}]
    set c2 [expr {$c1 + $narrow}]
    if {$s % 2 == 0} {
        rect metal3 $c1 $ysource $c2 [expr {$ytop - 0.2}]
    } else {
        rect metal3 $c1 [expr {$ym + 0.2}] $c2 [expr {$ydrain + 2.0}]
    }
}

# drain bus to the cascode, source bus to ls
rect metal3 $x1 $ydrain $x2 [expr {$ydrain + 2.0}]
label_port casc metal3 $x1 $ydrain $x2 [expr {$ydrain + 2.0}]

# replica finger beside the middle row, with a dummy finger on each side
lassign [columns $rep] rx0 rpitch
set ymid [expr {$ym + ($rows / 2) * $row_pitch}]
set xr [expr {$spine_right + 1.4 - $rx0 + 0.3}]
getcell $rep child 0 0 parent [u $xr] [u $ymid]
proc rx {j} { global xr rx0 rpitch; return [expr {$xr + $rx0 + $j * $rpitch}] }
proc rf {i} { global xr rx0 rpitch; return [expr {$xr + $rx0 + ($i + 0.5) * $rpitch}] }
rect metal1 [expr {[rx 0] - 0.115}] [expr {$ymid + $pad_low - 0.115}] [expr {[rx 1] + 0.115}] [expr {$ymid + $strip_low + 0.3}]
rect metal1 [expr {[rx 2] - 0.115}] [expr {$ymid + $pad_low - 0.115}] [expr {[rx 3] + 0.115}] [expr {$ymid + $strip_low + 0.3}]
rect metal1 [expr {[rf 1] - 0.145}] [expr {$ymid + $pad_high - 0.115}] [expr {[rx 2] + 0.115}] [expr {$ymid + $pad_high + 0.115}]
rect metal1 [expr {[rx 2] - 0.115}] [expr {$ymid + $strip_high - 0.3}] [expr {[rx 2] + 0.115}] [expr {$ymid + $pad_high + 0.115}]
rect metal1 [expr {[rx 0] - 0.115}] $ring_low [expr {[rx 1] + 0.115}] [expr {$ymid + $pad_low}]
foreach j {2 3} {
    rect via1 [expr {[rx $j] - 0.13}] [expr {$ymid - 1.85}] [expr {[rx $j] + 0.13}] [expr {$ymid - 0.25}]
}

# substrate ring around the array and the replica
set ring_left [expr {$spine_left - 0.6}]
set ring_right [expr {[rx 3] + 0.115 + 0.7}]
tap $ring_left $ring_low $ring_right $ring_low
tap $ring_left $ring_high $ring_right $ring_high
tap $ring_left [expr {$ring_low - 0.205}] $ring_left [expr {$ring_high + 0.205}]
tap $ring_right [expr {$ring_low - 0.205}] $ring_right [expr {$ring_high + 0.205}]
label_port vss metal1 [expr {$ring_right - 2.0}] [expr {$ring_low - 0.115}] [expr {$ring_right - 0.2}] [expr {$ring_low + 0.115}]

# gate bias resistor beside the replica, ib on its lower head and vbias on its upper one
lassign [dict get $geom($rb) bbox] bx1 by1 bx2 by2
set xb [expr {$ring_right + 1.5}]
set yb [expr {$ymid - 1.05 - $by1 - 1.08}]
getcell $rb child 0 0 parent [u $xb] [u $yb]
rect metal2 [expr {[rx 2] - 0.13}] [expr {$ymid - 1.85}] [expr {$xb + 0.3}] [expr {$ymid - 0.25}]
rect via1 [expr {$xb - 0.13}] [expr {$ymid - 1.85}] [expr {$xb + 0.13}] [expr {$ymid - 0.25}]
label_port ib metal2 [expr {$ring_right + 0.4}] [expr {$ymid - 1.85}] [expr {$xb - 0.3}] [expr {$ymid - 0.25}]
set yv [expr {$yb + $by2 - 1.05}]
rect metal2 [expr {$xb - 0.3}] [expr {$yv - 0.8}] [expr {$xb + 0.3}] [expr {$yv + 0.8}]
rect via1 [expr {$xb - 0.13}] [expr {$yv - 0.8}] [expr {$xb + 0.13}] [expr {$yv + 0.8}]
label_port vbias metal2 [expr {$xb - 0.3}] [expr {$yv - 0.8}] [expr {$xb + 0.3}] [expr {$yv + 0.8}]

# cp beside the gate: top plate on the gate, bottom plate on the source bus
if {$cp_side > 0} {
    lassign [dict get $geom($cp) bbox] qx1 qy1 qx2 qy2
    lassign [dict get $geom($cp) plate] px1 py1 px2 py2
    set xc [expr {$spine_left - 1.6 - $qx2}]
    set yc $ymid
    getcell $cp 180 child 0 0 parent [u $xc] [u $yc]
    rect metal3 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect via2 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect via3 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect metal4 [expr {$xc - $px1 - 0.5}] [expr {$yc - 0.5}] [expr {$spine_left + 0.6}] [expr {$yc + 0.5}]
    label_port gate metal4 [expr {$xc - $px1 + 0.2}] [expr {$yc - 0.5}] $spine_left [expr {$yc + 0.5}]
    rect metal3 [expr {$xc - $qx2}] $ysource [expr {$xc - $qx1}] [expr {$yc - $qy2 + 0.5}]
    set xl [expr {$xc - $qx2}]
} else {
    set yc $ymid
    rect metal3 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect via2 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect via3 $spine_left [expr {$yc - 0.3}] [expr {$spine_left + 0.6}] [expr {$yc + 0.3}]
    rect metal4 [expr {$spine_left - 2.0}] [expr {$yc - 0.5}] [expr {$spine_left + 0.6}] [expr {$yc + 0.5}]
    label_port gate metal4 [expr {$spine_left - 2.0}] [expr {$yc - 0.5}] $spine_left [expr {$yc + 0.5}]
    set xl [expr {$spine_left - 2.0}]
}
rect metal3 $xl $ysource $x2 [expr {$ysource + 2.0}]
label_port source metal3 $x1 $ysource $x2 [expr {$ysource + 2.0}]

# rl bank in two mirrored rows, a dummy at each row end; the rows share the load bus
set per_row [expr {($rl_units + 1) / 2}]
set half [expr {$rl_length / 2.0}]
set head [expr {$half + 1.0}]
set ya [expr {$ysource - 1.0 - $half - 2.58}]
set yz [expr {$ya - 2 * ($half + 2.58) - 1.5}]
foreach {y outer count} [list $ya 1 $per_row $yz -1 [expr {$rl_units - $per_row}]] {
    set cell [device res_high_po_5p73 w 5.73 l $rl_length nx [expr {$count + 2}]]
    lassign [dict get $geom($cell) bbox] ex1 ey1 ex2 ey2
    set rl_pitch [expr {($ex2 - $ex1 - 5.73) / ($count + 1)}]
    set x0 [expr {$xl - $ex1}]
    getcell $cell child 0 0 parent [u $x0] [u $y]
    set yo [expr {$y + $outer * $head}]
    set yi [expr {$y - $outer * $head}]
    for {set i 0} {$i < $count + 2} {incr i} {
        set xu [expr {$xl + 2.865 + $i * $rl_pitch}]
        rect via1 [expr {$xu - 2.6}] [expr {$yo - 0.75}] [expr {$xu + 2.6}] [expr {$yo + 0.75}]
        if {$i == 0 || $i == $count + 1} {
            rect metal1 [expr {$xu - 2.845}] [expr {$y - $half - 2.0}] [expr {$xu + 2.845}] [expr {$y + $half + 2.0}]
        } else {
            rect via1 [expr {$xu - 2.6}] [expr {$yi - 0.75}] [expr {$xu + 2.6}] [expr {$yi + 0.75}]
        }
    }
    rect metal2 $xl [expr {$yo - 0.85}] [expr {$x0 + $ex2}] [expr {$yo + 0.85}]
}
set xload1 [expr {$xl + $rl_pitch + 0.02}]
set xload2 [expr {$xl + ($per_row + 1) * $rl_pitch - 0.5}]
rect metal2 $xload1 [expr {$yz + $head - 0.85}] $xload2 [expr {$ya - $head + 0.85}]
label_port load metal2 $xload1 [expr {$yz + $head - 0.85}] $xload2 [expr {$ya - $head + 0.85}]

# vdd rows joined on m3 at the left end
set yva [expr {$ya + $head}]
set yvz [expr {$yz - $head}]
rect metal3 $xl [expr {$yvz - 0.85}] [expr {$xl + 2.0}] [expr {$yva + 0.85}]
rect via2 $xl [expr {$yva - 0.85}] [expr {$xl + 2.0}] [expr {$yva + 0.85}]
rect via2 $xl [expr {$yvz - 0.85}] [expr {$xl + 2.0}] [expr {$yvz + 0.85}]
label_port vdd metal3 $xl [expr {$yvz - 0.85}] [expr {$xl + 2.0}] [expr {$yva + 0.85}]

gds write $out/lna_core.gds
quit -noprompt
