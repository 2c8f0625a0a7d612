# coordinates are in um, painted on magic's 5 nm grid

snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans [u 0.3] 0 0 0 c $layer
    port make
}

# kit device cell, with the bounding boxes of its contacts relative to its origin;
# the caller's top cell is loaded again afterwards
proc device {kind args} {
    global geom top
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args guard 0]
    if {[info exists geom($cell)]} { return $cell }
    load $cell
    select top cell
    set bbox [box values]
    set g [dict create x1 [expr {[lindex $bbox 0] / 200.0}] x2 [expr {[lindex $bbox 2] / 200.0}] \
               bbox [lmap v $bbox { expr {$v / 200.0} }] args $args]
    foreach {key layer} {diff ndiffc diff pdiffc gate polycont head xpc body xhrpoly strip via3
                         plate mimcc bottom metal3} {
        box values {*}$bbox
        select clear
        select area $layer
        set b [select bbox]
        if {$b ne {0 0 1 1}} { dict set g $key [lmap v $b { expr {$v / 200.0} }] }
    }
    select clear

    # diffusion contact columns, sources on the even ones
    if {[dict exists $args nf] && [dict exists $g diff]} {
        set nf [dict get $args nf]
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        set pitch [expr {($dx2 - $dx1 - 0.17) / $nf}]
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$dx1 + 0.085 + $k * $pitch}] }
        dict set g columns $columns
    }
    set geom($cell) $g
    load $top
    return $cell
}
