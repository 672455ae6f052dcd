# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cca_core.tcl
# Every coordinate is in um. Each block is drawn in its own cell with its
# lower-left corner at the origin, and records the rectangles of its
# external nets in ::pins(BLOCK,NET) for the assembly.

drc off
snap internal
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set out [file normalize build/layout]
file mkdir $out
cd $out

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v] * 200) / 200.0}] }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

# A kit device from its generator, its instance's lower-left corner at (x, y)
proc device {generator name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

# ---------------------------------------------------------------- AMPLIFIER
proc draw_amp {} {
}
# ---------------------------------------------------------------- AMPLIFIER END

# ---------------------------------------------------------------- DC PATHS AND RESET
proc draw_dc_pair {} {
}
# ---------------------------------------------------------------- DC PATHS AND RESET END

# ---------------------------------------------------------------- CAPACITOR ARRAY
proc draw_caps {} {
}
# ---------------------------------------------------------------- CAPACITOR ARRAY END

# ---------------------------------------------------------------- ASSEMBLY
# Chop phases, reset hold and switch drive, one row of kit cells. Each
# pin leaves its cell on a Metal2 column through a Via1 at the place given
# below, up to a Metal3 track above the row (u) or down to one below it
# (d). A net with pins of both kinds gets a track on each side, joined by
# a column past the row's right end.
array set cell_pins {
    sg13g2_inv_1  {Y {0.97 2.6 ud} A {0.47 1.685 ud}}
    sg13g2_inv_2  {Y {1.29 1.685 ud} A {0.445 1.685 ud}}
    sg13g2_nor2_1 {Y {1.41 2.7 u} A {0.515 1.685 ud} B {1.41 1.685 d}}
    sg13g2_and2_1 {X {2.1 2.65 ud} A {0.44 0.68 ud} B {0.975 1.65 ud}}
    sg13g2_or2_1  {X {2.0 2.8 ud} A {1.105 1.765 d} B {0.96 2.5 u}}
    sg13g2_dlhq_1 {Q {7.615 2.6 ud} D {0.55 1.735 ud} GATE {6.74 1.785 ud}}
    sg13g2_buf_8  {X {5.605 1.68 ud} A {1.04 1.68 ud}}
    sg13g2_inv_8  {Y {3.39 1.685 ud} A {1.65 1.7 ud}}
}
array set cell_width {
    sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_nor2_1 1.92 sg13g2_and2_1 2.4
    sg13g2_or2_1 2.4 sg13g2_dlhq_1 8.16 sg13g2_buf_8 6.24 sg13g2_inv_8 4.8
    sg13g2_fill_2 0.96
}
set logic_row {
    xichop  sg13g2_inv_1  {Y chopb A chop}
    xnor1   sg13g2_nor2_1 {Y p1 A chopb B p2d}
    xd1a    sg13g2_inv_1  {Y p1x A p1}
    xd1b    sg13g2_inv_1  {Y p1d A p1x}
    xip1    sg13g2_inv_2  {Y p1b A p1}
    xnor2   sg13g2_nor2_1 {Y p2 A chop B p1d}
    xd2a    sg13g2_inv_1  {Y p2x A p2}
    xd2b    sg13g2_inv_1  {Y p2d A p2x}
    xip2    sg13g2_inv_2  {Y p2b A p2}
    xhold   sg13g2_dlhq_1 {Q held D rst GATE chop}
    xrs     sg13g2_or2_1  {X rs A rst B held}
    xrsb    sg13g2_inv_1  {Y rsb A rs}
    xrstb   sg13g2_inv_1  {Y rstb A rst}
    xga     sg13g2_and2_1 {X ga A p1 B rsb}
    xgc     sg13g2_and2_1 {X gc A p2 B rsb}
    xgb     sg13g2_or2_1  {X gb A p1 B rs}
    xgd     sg13g2_or2_1  {X gd A p2 B rs}
    xdc     sg13g2_or2_1  {X dco A dcp B rst}
    xdcbuf  sg13g2_buf_8  {X dc A dco}
    xdcb    sg13g2_inv_8  {Y dcb A dco}
}
set logic_inputs {chop rst dcp}
set logic_outputs {p1 p1b p2 p2b ga gb gc gd dc dcb rst rstb}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc draw_logic {} {
    global cell_pins cell_width logic_row logic_inputs logic_outputs
    load core_logic -silent
    set pitch 0.7
    set row_top 3.78

    # row
    set x 0
    set taps {}
    foreach {name type nets} $logic_row {
        place $type $name $x 0
        foreach {pin net} $nets {
            lassign [dict get $cell_pins($type) $pin] px py ways
            lappend taps $net [list [expr {$x + $px}] $py $ways]
        }
        set x [expr {$x + $cell_width($type)}]
    }
    place sg13g2_fill_2 xfill $x 0
    set row_end [expr {$x + 0.96}]

    # side of each net
    set nets {}
    foreach {net tap} $taps { dict lappend nets $net $tap }
    set upper 0
    set lower 0
    set joins 0
    set edge [expr {$row_end + 1.0 + 0.7 * 6}]
    dict for {net list} $nets {
        set up 1
        set down 1
        foreach tap $list {
            set ways [lindex $tap 2]
            if {[string first u $ways] < 0} { set up 0 }
            if {[string first d $ways] < 0} { set down 0 }
        }
        set xs {}
        foreach tap $list { lappend xs [lindex $tap 0] }
        set x_lo [tcl::mathfunc::min {*}$xs]
        set x_hi [tcl::mathfunc::max {*}$xs]
        if {$net in $logic_inputs} { set x_lo -1.0 }
        set y_up [expr {$row_top + 1.0 + $pitch * $upper}]
        set y_down [expr {-1.0 - $pitch * $lower}]
        if {$up || $down} {
            if {$up} { set track $y_up; incr upper } else { set track $y_down; incr lower }
            foreach tap $list {
                lassign $tap tx ty
                via via1 $tx $ty
                rect metal2 [expr {$tx - 0.1}] [expr {min($ty, $track)}] [expr {$tx + 0.1}] [expr {max($ty, $track)}]
                via via2 $tx $track
            }
            set right [expr {$net in $logic_outputs ? $edge : $x_hi + 0.15}]
            rect metal3 [expr {$x_lo - 0.15}] [expr {$track - 0.15}] $right [expr {$track + 0.15}]
            set ends($net) [list $track $track]
        } else {
            incr upper
            incr lower
            set join_x [expr {$row_end + 1.0 + 0.7 * $joins}]
            incr joins
            foreach tap $list {
                lassign $tap tx ty ways
                set track [expr {[string first u $ways] >= 0 ? $y_up : $y_down}]
                via via1 $tx $ty
                rect metal2 [expr {$tx - 0.1}] [expr {min($ty, $track)}] [expr {$tx + 0.1}] [expr {max($ty, $track)}]
                via via2 $tx $track
            }
            foreach track [list $y_up $y_down] {
                rect metal3 [expr {$x_lo - 0.15}] [expr {$track - 0.15}] [expr {$join_x + 0.15}] [expr {$track + 0.15}]
                via via2 $join_x $track
            }
            rect metal2 [expr {$join_x - 0.1}] $y_down [expr {$join_x + 0.1}] $y_up
            if {$net in $logic_outputs} {
                rect metal3 $join_x [expr {$y_up - 0.15}] $edge [expr {$y_up + 0.15}]
            }
            set ends($net) [list $y_up $y_down]
        }
        if {$net in $logic_inputs} {
            set y [lindex $ends($net) 0]
            pin $net metal3 -1.0 [expr {$y - 0.15}] -0.5 [expr {$y + 0.15}]
            set ::pins(core_logic,$net) [list metal3 -1.0 [expr {$y - 0.15}] -0.5 [expr {$y + 0.15}]]
        }
        if {$net in $logic_outputs} {
            set y [lindex $ends($net) 0]
            pin $net metal3 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
            set ::pins(core_logic,$net) [list metal3 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]]
        }
    }

    # supplies on the row's rails, carried to both ends
    rect metal1 -1.0 -0.22 $edge 0.22
    rect metal1 -1.0 3.56 $edge 4.0
    pin vss metal1 -1.0 -0.22 -0.5 0.22
    pin vdd metal1 -1.0 3.56 -0.5 4.0
    set ::pins(core_logic,vss) [list metal1 -1.0 -0.22 $edge 0.22]
    set ::pins(core_logic,vdd) [list metal1 -1.0 3.56 $edge 4.0]
    save core_logic
}

# Switch rows of the choppers. Every device is drawn with its own tap ring
# and its source and drain stripes are tied by Via2 to Metal3 tracks that
# run along the row (tracks listed from the bottom). Each gate rises on
# Metal2 to a pin above the row.
proc draw_switch_row {cell devices tracks} {
    load $cell -silent
    set track_y {-1.4 -0.47 0.47 1.4}
    set x 0
    set last ""
    set ring_pins {}
    foreach {name type w nf source drain gate} $devices {
        if {$last ne "" && $last ne $type} { set x [expr {$x + 1.0}] }
        set new_ring [expr {$last ne $type}]
        set last $type
        device $type $name $x 0 w $w l 0.13 nf $nf guard 1 conn_gates 1
        select cell $name
        lassign [box values] llx lly urx ury
        set shift [expr {round(($x - $llx) * 200) / 200.0}]
        if {$shift != 0} {
            move e ${shift}um
            lassign [box values] llx lly urx ury
        }
        
        
        
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {$ury / 2.0 - 0.23}]
        select clear

        # stripes from the left, alternating source and drain
        set stripe_pitch [expr {$nf == 1 ? 0.51 : 0.51}]
        set first [expr {$cx - $stripe_pitch * $nf / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$first + $i * $stripe_pitch}]
            set net [expr {$i % 2 == 0 ? $source : $drain}]
            set ty [expr {$cy + [lindex $track_y [lsearch $tracks $net]]}]
            rect via2 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
        }
        if {$new_ring} {
            set net [expr {$type eq "sg13_lv_nmos" ? "vss" : "vdd"}]
            if {![dict exists $ring_pins $net]} {
                dict set ring_pins $net [expr {$cx - 0.825 - 0.255 * ($nf - 1)}]
            }
        }
        set gx [expr {$nf == 1 ? $cx : $cx - 0.255}]
        rect metal2 [expr {$gx - 0.1}] [expr {$cy - 2.825}] [expr {$gx + 0.1}] [expr {$cy - 2.075}]
        rect metal2 [expr {$gx - 0.1}] [expr {$cy + 2.075}] [expr {$gx + 0.1}] [expr {$ury + 1.0}]
        pin $gate metal2 [expr {$gx - 0.1}] [expr {$ury + 0.5}] [expr {$gx + 0.1}] [expr {$ury + 1.0}]
        set ::pins($cell,$gate) [list metal2 [expr {$gx - 0.1}] [expr {$ury + 0.5}] [expr {$gx + 0.1}] [expr {$ury + 1.0}]]
        set x $urx
    }

    # tap rings, joined where they abut
    foreach {net x1} $ring_pins {
        pin $net metal1 $x1 -0.07 [expr {$x1 + 0.4}] 0.07
        set ::pins($cell,$net) [list metal1 $x1 -0.07 [expr {$x1 + 0.4}] 0.07]
    }

    # tracks carried to both ends
    foreach net $tracks dy $track_y {
        set ty [expr {$cy + $dy}]
        rect metal3 -1.0 [expr {$ty - 0.15}] [expr {$x + 1.0}] [expr {$ty + 0.15}]
        pin $net metal3 -1.0 [expr {$ty - 0.15}] -0.5 [expr {$ty + 0.15}]
        set ::pins($cell,$net) [list metal3 -1.0 [expr {$ty - 0.15}] [expr {$x + 1.0}] [expr {$ty + 0.15}]]
    }
    save $cell
}

proc draw_core {} {
    units microns
    draw_logic
    draw_switch_row chopper_n {
        xmna sg13_lv_nmos 4 1 ip op ga
        xmnc sg13_lv_nmos 4 1 ip on gc
        xmnd sg13_lv_nmos 4 1 in op gd
        xmnb sg13_lv_nmos 4 1 in on gb
    } {ip in op on}
    draw_switch_row chopper {
        xmna sg13_lv_nmos 4 1 ip op ga
        xmnc sg13_lv_nmos 4 1 ip on gc
        xmpa sg13_lv_pmos 4 2 ip op gab
        xmpc sg13_lv_pmos 4 2 ip on gcb
        xmpd sg13_lv_pmos 4 2 in op gdb
        xmpb sg13_lv_pmos 4 2 in on gbb
        xmnd sg13_lv_nmos 4 1 in op gd
        xmnb sg13_lv_nmos 4 1 in on gb
    } {ip in op on}
}
# ---------------------------------------------------------------- ASSEMBLY END

draw_amp
draw_dc_pair
draw_caps
draw_core

load cca_open
gds write cca_open.gds
puts "layout written"
quit -noprompt
