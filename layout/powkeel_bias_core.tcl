# BLOCKS

# Reads a built subcell: its box, and for each named port the band of its
# track and the track's ends, all in nm.
proc core_read_block {name nets} {
    load $name -silent
    select top cell
    lassign [powkeel::box_read] left bottom right top
    set block [dict create name $name box [list $left $bottom $right $top]]

    # A track ends as far inside the right edge as its label sits inside
    # the left one.
    foreach net $nets {
        lassign [powkeel::label_box $net] lx1 ly1 lx2 ly2
        dict set block tracks $net [list $ly1 $ly2 $lx1 [expr {$right - ($lx1 - $left)}]]
    }
    return $block
}

# Places a block with its box's lower-left corner at x y, and returns it
# moved there.
proc core_place {block x y} {
    lassign [dict get $block box] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    powkeel::box_nm $x $y $x $y
    getcell [dict get $block name]
    dict set block box [list $x $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    dict for {net track} [dict get $block tracks] {
        lassign $track ty1 ty2 tx1 tx2
        dict set block tracks $net [list [expr {$ty1 + $dy}] [expr {$ty2 + $dy}] [expr {$tx1 + $dx}] [expr {$tx2 + $dx}]]
    }
    return $block
}

proc core_track {block net} {
    if {![dict exists $block tracks $net]} {
        error "core: [dict get $block name] has no track $net"
    }
    return [dict get $block tracks $net]
}

# A metal3 line at x that drops onto the track of its net in each of the
# given blocks.  Returns the centres of the drops.
proc core_line {x net blocks {extra {}}} {
    set drops $extra
    foreach block $blocks {
        lassign [core_track $block $net] y1 y2 tx1 tx2
        if {$x < $tx1 + 500 || $x > $tx2 - 500} {
            error "core: the $net line at $x nm misses the track of [dict get $block name]"
        }
        set y [expr {($y1 + $y2) / 2}]
        set y [expr {$y - $y % 5}]
        powkeel::via2_at $x $y
        lappend drops $y
    }
    return [core_riser $x $drops]
}

# A metal3 line at x from the lowest to the highest of drops.
proc core_riser {x drops} {
    set half [expr {[powkeel::rule line_width] / 2}]
    set drops [lsort -integer $drops]
    powkeel::draw [powkeel::layer metal3] [expr {$x - $half}] [expr {[lindex $drops 0] - $half}] \
        [expr {$x + $half}] [expr {[lindex $drops end] + $half}]
    return $drops
}

# A metal2 stub from the right end of a track to x, labelled as a port at
# its far end.
proc core_port {block net index x} {
    lassign [core_track $block $net] y1 y2 tx1 tx2
    powkeel::draw [powkeel::layer metal2] [expr {$tx2 - 500}] $y1 $x $y2
    powkeel::mark_port $net $index [powkeel::layer metal2] [expr {$x - 500}] $y1 $x $y2
}

# A metal2 stub from each block's track of net to x, in the gap between
# the two, and a metal3 line at x that joins the stubs.
proc core_bridge {net left right x} {
    set drops {}
    foreach block [list $left $right] side {right left} {
        lassign [core_track $block $net] y1 y2 tx1 tx2
        set from [expr {$side eq "right" ? $tx2 - 500 : $tx1 + 500}]
        powkeel::draw [powkeel::layer metal2] [expr {min($from, $x)}] $y1 [expr {max($from, $x)}] $y2
        set y [expr {($y1 + $y2) / 2}]
        set y [expr {$y - $y % 5}]
        powkeel::via2_at $x $y
        lappend drops $y
    }
    core_riser $x $drops
}

# The PMOS array spans the top.  Under it the NMOS array sits over the
# resistor strips on the left, and the start-up devices on the right.  Nets
# between blocks run on metal3 lines that drop through via2 onto the metal2
# tracks of each block, and the ports leave on metal2 at the right edge.
#
# With a cascode row P2 feeds VNC, so the PMOS track that carries P2's
# drain is VNC, and the bias resistor from VNC to VN lies beside R with
# lines of its own.  VN then reaches the sense device over the gap between
# the NMOS array and the start-up row.
proc build_powkeel_bias_core {} {
    global mag_folder sizes
    path search [concat $mag_folder [path search]]
    set gap 2000
    set inset 1500
    set pitch [powkeel::rule line_pitch]
    set cascode [info exists sizes(cascode_w)]

    set pmos [core_read_block powkeel_pmos_array {VDD VP VPD VN IOUT1 IOUT2 IOUT3 IOUT4}]
    if {$cascode} {
        set nmos [core_read_block powkeel_nmos_array {VN VNC VPD VRES VSENSE VSS}]
        dict set pmos tracks VNC [dict get $pmos tracks VN]
        dict unset pmos tracks VN
        set bias [core_read_block powkeel_bias_strips {VNC VN VSS}]
    } else {
        set nmos [core_read_block powkeel_nmos_array {VN VPD VRES VSENSE VSS}]
    }
    set strips [core_read_block powkeel_res_strips {VRES VSENSE VSS}]
    set sense [core_read_block powkeel_startup_nmos {SU VP VN VSSSU VSS}]
    set pullup [core_read_block powkeel_startup_pmos {SU VSS VDD}]
    load powkeel_bias_core -silent

    # PLACEMENT
    lassign [dict get $nmos box] x1 y1 x2 y2
    set nmos [core_place $nmos 0 0]
    set nmos_height [expr {$y2 - $y1}]
    lassign [dict get $strips box] x1 y1 x2 y2
    set strips [core_place $strips 0 [expr {-$gap - ($y2 - $y1)}]]
    set lower [list $strips]
    if {$cascode} {
        set bias_left [expr {[lindex [dict get $strips box] 2] + $gap}]
        lassign [dict get $bias box] x1 y1 x2 y2
        set bias [core_place $bias $bias_left [expr {-$gap - ($y2 - $y1)}]]
        lappend lower $bias
    }
    # The start-up devices stand right of the NMOS array and of every block
    # under it, so that an array narrower than the strips cannot bring them
    # onto the strips.
    set lower_right [tcl::mathfunc::max {*}[lmap block $lower {lindex [dict get $block box] 2}]]
    set right [expr {max([lindex [dict get $nmos box] 2], $lower_right) + $gap}]
    lassign [dict get $sense box] x1 y1 x2 y2
    set sense [core_place $sense $right [expr {$nmos_height - ($y2 - $y1)}]]
    # The pull-up is longer than the sense block is wide, so it lies under
    # the NMOS array with its right end under the sense block's.
    set sense_right [lindex [dict get $sense box] 2]
    lassign [dict get $pullup box] x1 y1 x2 y2
    set pullup_left [expr {max($sense_right - ($x2 - $x1), $lower_right + $gap)}]
    set pullup [core_place $pullup $pullup_left [expr {-$gap - ($y2 - $y1)}]]
    lappend lower $pullup
    set pmos [core_place $pmos 0 [expr {$nmos_height + $gap}]]

    # LINES
    # VSS of every column and of the start-up devices meets on a metal2 bar
    # under the cell.
    set bottom [tcl::mathfunc::min {*}[lmap block $lower {lindex [dict get $block box] 1}]]
    set bar_half [expr {[powkeel::rule source_track_width] / 2}]
    set bar [expr {$bottom - 1000 - $bar_half}]
    if {$cascode} {
        set groups [list $inset {
            VPD {nmos pmos} VRES {nmos strips} VSENSE {nmos strips} VSS {nmos strips}
        } [expr {$bias_left + $inset}] {
            VNC {bias nmos pmos} VN {bias nmos} VSS {bias}
        } [expr {$right + $inset}] {
            VP {sense pmos} SU {sense pullup} VSS {sense pullup} VDD {pullup pmos}
        }]
        core_bridge VN $nmos $sense [expr {$right - $gap / 2}]
    } else {
        set groups [list $inset {
            VN {nmos pmos} VPD {nmos pmos} VRES {nmos strips} VSENSE {nmos strips} VSS {nmos strips}
        } [expr {$right + $inset}] {
            VP {sense pmos} VN {sense pmos} SU {sense pullup} VSS {sense pullup} VDD {pullup pmos}
        }]
    }
    set grounds {}
    foreach {x lines} $groups {
        foreach {net names} $lines {
            set blocks [lmap name $names {set $name}]
            if {$net eq "VSS"} {
                core_line $x $net $blocks [list $bar]
                powkeel::via2_at $x $bar
                lappend grounds $x
            } else {
                core_line $x $net $blocks
            }
            incr x $pitch
        }
    }
    powkeel::draw [powkeel::layer metal2] [expr {[lindex $grounds 0] - 500}] [expr {$bar - $bar_half}] \
        [expr {[lindex $grounds end] + 500}] [expr {$bar + $bar_half}]

    # PORTS
    set edge [expr {[lindex [dict get $pmos box] 2] + $gap}]
    set vn [expr {$cascode ? $sense : $pmos}]
    set index 1
    foreach {block net} [list $pmos VDD $sense VSS $sense VSSSU $pmos VPD $pmos VP $vn VN \
        $pmos IOUT1 $pmos IOUT2 $pmos IOUT3 $pmos IOUT4] {
        core_port $block $net $index $edge
        incr index
    }
}
