# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cca_core.tcl
# Every coordinate is in um. Each block is drawn in its own cell with its
# lower-left corner at the origin, and records the rectangles of its
# external nets in ::pins(BLOCK,NET) for the assembly.

drc off
snap internal
set out [file normalize build/layout]
file mkdir $out
cd $out

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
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
# Heights of the horizontal lines and rows (um, centre or span)
namespace eval dc {
    variable pitch 3.23         ;# strip pitch, two paths interleaved
    variable xa 15.4            ;# left edge of strip slot 0
    variable ys 24.6            ;# lower end of every strip
    variable an_y 1.0
    variable shield_y 1.75
    variable ap_y 2.5
    variable vgp_y 3.5
    variable vgn_y 4.2
    variable rst_y 5.25
    variable rstb_y 6.5
    variable vss_y {7.5 9.5}
    variable dc_y 10.25
    variable yn 11.75           ;# NMOS channel centre
    variable yp 15.4            ;# PMOS channel centre
    variable dcb_y 17.5
    variable vdd_y {18.5 20.5}
    variable fan_low 21.3
    variable fan_high 22.1
    variable bottom_outer 23.0
    variable bottom_inner 23.8
    variable top_inner 178.6
    variable top_outer 179.4
}

proc dc::slot {s} {
    variable xa
    variable pitch
    return [expr {$xa + $s * $pitch}]
}

proc dc::centre {s} {
    return [expr {[slot $s] + 1.375}]
}

proc dc::res {name x y l w} {
    device rhigh $name $x $y w $w l $l bar 0 guard 0 vias 0
}

proc dc::via1 {x y} {
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc dc::via12 {x y} {
    via1 $x $y
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal1 from a strip end contact to a row, with a via onto the row's metal2
proc dc::stub {x contact row} {
    rect metal1 [expr {$x - 0.25}] [expr {min($contact, $row) - 0.2}] \
        [expr {$x + 0.25}] [expr {max($contact, $row) + 0.2}]
    via1 $x $row
}

proc dc::hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc dc::tap {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
    via12 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Transmission gate of one rseg: X (a) leaves on metal2 at cx, Y (n0) at
# cx + 0.51, both from vias at the top of the PMOS.
proc dc::gate_dc {name cx} {
    variable yn
    variable yp
    variable dc_y
    variable dcb_y
    device sg13_lv_nmos ${name}n [expr {$cx - 0.405}] [expr {$yn - 0.87}] \
        w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    device sg13_lv_pmos ${name}p [expr {$cx - 0.97}] [expr {$yp - 1.81}] \
        w 3 l 0.13 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

    # n0: both PMOS drains and the NMOS left side
    rect metal1 [expr {$cx - 0.64}] [expr {$yp - 2.0}] [expr {$cx + 0.64}] [expr {$yp - 1.7}]
    rect metal1 [expr {$cx - 0.64}] [expr {$yp - 2.0}] [expr {$cx - 0.38}] [expr {$yp - 1.4}]
    rect metal1 [expr {$cx + 0.38}] [expr {$yp - 2.0}] [expr {$cx + 0.64}] [expr {$yp - 1.4}]
    rect metal1 [expr {$cx - 0.64}] [expr {$yn + 0.15}] [expr {$cx - 0.30}] [expr {$yp - 1.7}]
    rect via1 [expr {$cx + 0.38}] [expr {$yp + 0.6}] [expr {$cx + 0.64}] [expr {$yp + 1.0}]

    # a: PMOS middle to NMOS right side
    rect via1 [expr {$cx - 0.13}] [expr {$yp + 0.6}] [expr {$cx + 0.13}] [expr {$yp + 1.0}]
    rect metal2 [expr {$cx - 0.13}] [expr {$yn + 0.75}] [expr {$cx + 0.13}] [expr {$yp + 1.0}]
    rect metal2 [expr {$cx - 0.13}] [expr {$yn + 0.75}] [expr {$cx + 0.385}] [expr {$yn + 1.05}]
    rect metal2 [expr {$cx + 0.125}] [expr {$yn - 0.35}] [expr {$cx + 0.385}] [expr {$yn + 1.05}]
    rect via1 [expr {$cx + 0.125}] [expr {$yn - 0.35}] [expr {$cx + 0.385}] [expr {$yn + 0.05}]

    # gates to dc and dcb
    rect metal1 [expr {$cx - 0.8}] [expr {$yn - 0.80}] [expr {$cx + 0.13}] [expr {$yn - 0.64}]
    rect metal1 [expr {$cx - 0.8}] [expr {$dc_y - 0.25}] [expr {$cx - 0.4}] [expr {$yn - 0.64}]
    via12 [expr {$cx - 0.6}] $dc_y
    rect metal1 [expr {$cx - 1.35}] [expr {$yp + 1.64}] [expr {$cx + 0.385}] [expr {$yp + 1.80}]
    rect metal1 [expr {$cx - 1.35}] [expr {$yp + 1.64}] [expr {$cx - 0.95}] [expr {$dcb_y + 0.25}]
    via12 [expr {$cx - 1.15}] $dcb_y
}

# Reset switch: X (virtual ground) leaves downwards at cx + 0.255 from a via
# on the NMOS, Y (to the resistor) upwards at cx - 0.255 from the PMOS.
proc dc::gate_reset {name cx} {
    variable yn
    variable yp
    variable rst_y
    variable rstb_y
    device sg13_lv_nmos ${name}n [expr {$cx - 0.405}] [expr {$yn - 0.87}] \
        w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    device sg13_lv_pmos ${name}p [expr {$cx - 0.715}] [expr {$yp - 1.31}] \
        w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

    rect metal1 [expr {$cx - 0.385}] [expr {$yn + 0.25}] [expr {$cx - 0.125}] [expr {$yp - 0.8}]
    rect metal1 [expr {$cx + 0.125}] [expr {$yn + 0.25}] [expr {$cx + 0.385}] [expr {$yp - 0.8}]
    rect via1 [expr {$cx + 0.125}] [expr {$yn - 0.35}] [expr {$cx + 0.385}] [expr {$yn + 0.05}]
    rect via1 [expr {$cx - 0.385}] [expr {$yp + 0.4}] [expr {$cx - 0.125}] [expr {$yp + 0.8}]

    rect metal1 [expr {$cx - 0.8}] [expr {$yn - 0.80}] [expr {$cx + 0.13}] [expr {$yn - 0.64}]
    rect metal1 [expr {$cx - 0.8}] [expr {$yn - 1.6}] [expr {$cx - 0.4}] [expr {$yn - 0.64}]
    via1 [expr {$cx - 0.6}] [expr {$yn - 1.35}]
    rect metal2 [expr {$cx - 0.8}] [expr {$rst_y - 0.2}] [expr {$cx - 0.4}] [expr {$yn - 1.15}]
    rect via2 [expr {$cx - 0.8}] [expr {$rst_y - 0.2}] [expr {$cx - 0.4}] [expr {$rst_y + 0.2}]

    rect metal1 [expr {$cx - 1.2}] [expr {$yp + 1.14}] [expr {$cx + 0.13}] [expr {$yp + 1.30}]
    rect metal1 [expr {$cx - 1.65}] [expr {$yp + 1.0}] [expr {$cx - 1.15}] [expr {$yp + 1.5}]
    via1 [expr {$cx - 1.4}] [expr {$yp + 1.25}]
    rect metal2 [expr {$cx - 1.6}] [expr {$rstb_y - 0.2}] [expr {$cx - 1.2}] [expr {$yp + 1.45}]
    rect via2 [expr {$cx - 1.6}] [expr {$rstb_y - 0.2}] [expr {$cx - 1.2}] [expr {$rstb_y + 0.2}]
}

proc draw_dc_pair {} {
    namespace upvar dc pitch pitch xa xa ys ys
    foreach v {an_y shield_y ap_y vgp_y vgn_y rst_y rstb_y vss_y dc_y yn yp dcb_y vdd_y
               fan_low fan_high bottom_outer bottom_inner top_inner top_outer} {
        namespace upvar dc $v $v
    }

    load dc_pair
    box -100um -100um 1000um 1000um
    select area
    delete

    set long 152.4
    set top [expr {$ys + $long + 0.86}]
    set width [expr {[dc::slot 167] + 2.75 + 1.0}]
    set contact_bottom [expr {$ys + 0.15}]
    set contact_top [expr {$top - 0.15}]

    # STRIPS AND THEIR JOINS
    # Path column c, rseg c/14: column 0 holds R1 (20, low) and R2 (60, high),
    # 1..12 one long strip each, 13 R15 (60, high) and R16 (20, low). The
    # current runs up in columns 0, 2, .. 12 and down in 1, 3, .. 13, so each
    # rseg starts and ends at the bottom next to its switch.
    foreach side {0 1} path {p n} {
        for {set c 0} {$c < 84} {incr c} {
            set s [expr {2 * $c + $side}]
            set x [dc::slot $s]
            set xc [dc::centre $s]
            set j [expr {$c % 14}]
            if {$j >= 1 && $j <= 12} {
                dc::res r${path}$c $x $ys $long 2.75
            } else {
                dc::res r${path}${c}s $x $ys 20 2.75
                dc::res r${path}${c}l $x [expr {$top - 60.86}] 60 2.75
                rect metal1 [expr {$xc - 0.3}] [expr {$ys + 20.6}] \
                    [expr {$xc + 0.3}] [expr {$top - 60.7}]
            }
            if {$j == 13} continue
            set next [dc::centre [expr {$s + 2}]]
            if {$j % 2 == 0} {
                set row [expr {$side == 0 ? $top_inner : $top_outer}]
                set contact $contact_top
            } else {
                set row [expr {$side == 0 ? $bottom_outer : $bottom_inner}]
                set contact $contact_bottom
            }
            dc::stub $xc $contact $row
            dc::stub $next $contact $row
            dc::hwire metal2 $xc $next $row
        }
    }

    # RSEG SWITCHES
    # The switch of rseg k sits under the strips that end rseg k-1 (slots
    # 28k-2 and 28k-1) and start rseg k (28k and 28k+1).
    for {set k 0} {$k < 6} {incr k} {
        set s0 [expr {28 * $k - 2}]
        set cxp [expr {[dc::centre $s0] + 1.2}]
        set cxn [expr {$cxp + $pitch}]
        dc::gate_dc sp$k $cxp
        dc::gate_dc sn$k $cxn

        rect nwell [expr {$cxp - 1.0}] [expr {$yp - 2.0}] [expr {$cxn + 1.0}] [lindex $vdd_y 1]
        dc::tap ntap [expr {$cxp + 0.8}] [expr {[lindex $vdd_y 0] + 0.5}] \
            [expr {$cxp + 1.8}] [expr {[lindex $vdd_y 1] - 0.5}]

        # n0 of both paths up to the first strip of rseg k
        set sp [dc::centre [expr {$s0 + 2}]]
        set sn [dc::centre [expr {$s0 + 3}]]
        dc::stub $sp $contact_bottom $fan_high
        rect metal2 [expr {$cxp + 0.38}] [expr {$fan_high - 0.2}] [expr {$sp + 0.2}] [expr {$fan_high + 0.2}]
        rect metal2 [expr {$cxp + 0.38}] [expr {$yp + 0.6}] [expr {$cxp + 0.64}] $fan_high
        dc::stub $sn $contact_bottom $fan_low
        rect metal2 [expr {$cxn + 0.38}] [expr {$fan_low - 0.2}] [expr {$sn + 0.2}] [expr {$fan_low + 0.2}]
        rect metal2 [expr {$cxn + 0.38}] [expr {$yp + 0.6}] [expr {$cxn + 0.64}] $fan_low

        # a of both paths from the last strip of rseg k-1
        if {$k > 0} {
            foreach cx [list $cxp $cxn] s [list $s0 [expr {$s0 + 1}]] {
                set xc [dc::centre $s]
                dc::stub $xc $contact_bottom $fan_low
                rect metal2 [expr {$xc - 0.2}] [expr {$fan_low - 0.2}] [expr {$cx + 0.13}] [expr {$fan_low + 0.2}]
                rect metal2 [expr {$cx - 0.13}] [expr {$yp + 0.6}] [expr {$cx + 0.13}] $fan_low
            }
        }
    }
    set first_p [expr {[dc::centre -2] + 1.2}]
    set first_n [expr {$first_p + $pitch}]
    set last_n [expr {[dc::centre 138] + 1.2 + $pitch}]

    # RESET SWITCHES AND RESISTORS
    # Each reset resistor returns from its top end to a line that runs to
    # the opposite output at the right end.
    foreach path {p n} cx {3.6 7.6} ret {1.5 5.5} line [list $an_y $ap_y] {
        dc::gate_reset x${path}r $cx
        dc::tap ntap [expr {$cx + 0.3}] [expr {[lindex $vdd_y 0] + 0.5}] \
            [expr {$cx + 1.3}] [expr {[lindex $vdd_y 1] - 0.5}]

        set rx [expr {$cx - 0.255}]
        dc::res rr$path [expr {$rx - 0.25}] $ys 67.6 0.5
        rect metal2 [expr {$cx - 0.385}] [expr {$yp + 0.4}] [expr {$cx - 0.125}] [expr {$ys - 0.1}]
        rect via1 [expr {$cx - 0.385}] [expr {$ys - 0.5}] [expr {$cx - 0.125}] [expr {$ys - 0.1}]
        rect metal1 [expr {$cx - 0.385}] [expr {$ys - 0.5}] [expr {$cx - 0.125}] [expr {$ys + 0.23}]

        set end [expr {$ys + 68.46}]
        rect metal1 [expr {$cx - 0.385}] [expr {$end - 0.23}] [expr {$cx - 0.125}] [expr {$end + 0.6}]
        rect metal1 [expr {$ret - 0.2}] [expr {$end + 0.2}] [expr {$cx - 0.125}] [expr {$end + 0.6}]
        dc::via1 $ret [expr {$end + 0.4}]
        rect metal2 [expr {$ret - 0.2}] [expr {$line - 0.2}] [expr {$ret + 0.2}] [expr {$end + 0.6}]
        rect via2 [expr {$ret - 0.2}] [expr {$line - 0.2}] [expr {$ret + 0.2}] [expr {$line + 0.2}]
    }

    rect nwell 2.7 [expr {$yp - 1.8}] [expr {$first_p - 1.0}] [lindex $vdd_y 1]

    # VIRTUAL GROUNDS
    # vgp and vgn join the first rseg switch to the reset switch on metal1
    # rows below the supplies, and leave at the bottom edge.
    foreach cx [list $first_p $first_n] reset {3.6 7.6} row [list $vgp_y $vgn_y] net {vgp vgn} {
        set x [expr {$cx + 0.255}]
        rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$yn + 0.05}]
        rect via1 [expr {$x - 0.13}] [expr {$row - 0.2}] [expr {$x + 0.13}] [expr {$row + 0.2}]
        set xr [expr {$reset + 0.255}]
        rect metal2 [expr {$xr - 0.13}] [expr {$row - 0.2}] [expr {$xr + 0.13}] [expr {$yn + 0.05}]
        rect via1 [expr {$xr - 0.13}] [expr {$row - 0.2}] [expr {$xr + 0.13}] [expr {$row + 0.2}]
        dc::hwire metal1 $xr $x $row
        pin $net metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
        set ::pins(dc_pair,$net) [list metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]
    }

    # OUTPUTS
    # an ends path p (slot 166) and ap ends path n (slot 167).
    foreach net {an ap} s {166 167} line [list $an_y $ap_y] start {1.5 5.5} {
        set x [dc::centre $s]
        dc::stub $x $contact_bottom $fan_low
        rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$fan_low + 0.2}]
        dc::hwire metal3 $start $x $line 0.5
        rect via2 [expr {$x - 0.2}] [expr {$line - 0.2}] [expr {$x + 0.2}] [expr {$line + 0.2}]
        pin $net metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
        set ::pins(dc_pair,$net) [list metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]
    }

    # A vss line between the two long output lines keeps them from coupling.
    dc::hwire metal3 2.2 [dc::centre 167] $shield_y 0.5
    for {set k 0} {$k < 6} {incr k} {
        set x [dc::centre [expr {28 * $k + 13}]]
        rect metal2 [expr {$x - 0.2}] [expr {$shield_y - 0.2}] [expr {$x + 0.2}] [expr {[lindex $vss_y 0] + 1.2}]
        rect via2 [expr {$x - 0.2}] [expr {$shield_y - 0.2}] [expr {$x + 0.2}] [expr {$shield_y + 0.2}]
    }

    # CONTROL LINES
    foreach net {dc dcb rst rstb} y [list $dc_y $dcb_y $rst_y $rstb_y] \
        end [list [expr {$last_n - 0.4}] [expr {$last_n - 0.95}] 7.2 6.4] {
        rect metal3 0 [expr {$y - 0.25}] $end [expr {$y + 0.25}]
        pin $net metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        set ::pins(dc_pair,$net) [list metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]]
    }

    # SUPPLIES
    # vss taps the substrate along the whole strip, vdd ties each switch well.
    foreach net {vss vdd} span [list $vss_y $vdd_y] {
        lassign $span y1 y2
        pin $net metal3 0 $y1 $width $y2
        set ::pins(dc_pair,$net) [list metal3 0 $y1 $width $y2]
    }
    lassign $vss_y y1 y2
    rect ptap 0.5 [expr {$y1 + 0.5}] [expr {$width - 0.5}] [expr {$y2 - 0.5}]
    rect ptapc 0.57 [expr {$y1 + 0.57}] [expr {$width - 0.57}] [expr {$y2 - 0.57}]
    rect metal1 0.5 [expr {$y1 + 0.5}] [expr {$width - 0.5}] [expr {$y2 - 0.5}]
    for {set k 0} {$k < 6} {incr k} {
        dc::via12 [dc::centre [expr {28 * $k + 13}]] [expr {($y1 + $y2) / 2.0}]
    }
    dc::via12 [expr {$width - 1.0}] [expr {($y1 + $y2) / 2.0}]

    writeall force dc_pair {*}[cellname list children dc_pair]
}
# ---------------------------------------------------------------- DC PATHS AND RESET END

# ---------------------------------------------------------------- CAPACITOR ARRAY
proc draw_caps {} {
}
# ---------------------------------------------------------------- CAPACITOR ARRAY END

# ---------------------------------------------------------------- ASSEMBLY
proc draw_core {} {
}
# ---------------------------------------------------------------- ASSEMBLY END

draw_amp
draw_dc_pair
draw_caps
draw_core
quit -noprompt
