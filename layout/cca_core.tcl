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
# The block is drawn about a vertical axis at amp_axis: every pair has its
# first device on the left and its mirror image on the right. Rows of devices
# alternate with routing channels. Source and drain strips drop on Metal2 to
# the Metal3 tracks of the channel below their row, gates rise to the channel
# above, and Metal4 columns join the channels.

set amp_axis 88.0
set amp_pitch 0.8

proc amp_x {x} { return [expr {$::amp_axis + $x}] }

# Tracks of one channel, listed top to bottom. "a/b" puts a left net and its
# right mirror on one track; "net:h" gives a track of height h.
proc amp_channel {name y0 nets} {
    set y $y0
    foreach spec [lreverse $nets] {
        lassign [split $spec :] pair height
        if {$height eq ""} { set height 0.4 }
        set y [expr {$y + $::amp_pitch/2 + $height/2}]
        foreach net [split $pair /] {
            set ::amp_track($name,$net) [list $y $height]
        }
        set y [expr {$y + $height/2 + $::amp_pitch/2 - 0.2}]
    }
    return [expr {$y + 0.4}]
}

proc amp_touch {chan net x} {
    if {![info exists ::amp_track($chan,$net)]} {
        error "no track for $net in $chan"
    }
    if {[info exists ::amp_span($chan,$net)]} {
        lassign $::amp_span($chan,$net) x1 x2
        set ::amp_span($chan,$net) [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
    } else {
        set ::amp_span($chan,$net) [list $x $x]
    }
}

proc amp_ty {chan net} { return [lindex $::amp_track($chan,$net) 0] }

# Metal2 stub from a terminal at (x, y) to the net's track, via2 at the track
proc amp_stub {chan net x y} {
    lappend ::amp_stubs [list $chan $net $x $y]
    amp_touch $chan $net $x
}

# Metal4 column of one net through several channels
proc amp_column {net x chans {ylo ""} {yhi ""}} {
    set ys {}
    set hw [expr {$net eq "vdd" ? 1.0 : 0.0}]
    foreach chan $chans {
        amp_touch $chan $net [expr {$x - $hw}]
        amp_touch $chan $net [expr {$x + $hw}]
        lappend ys [amp_ty $chan $net]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$ylo ne ""} { set y1 $ylo }
    if {$yhi ne ""} { set y2 $yhi }
    lappend ::amp_columns [list $net $x $y1 $y2 $chans]
}

# MOS in a row: x is the left edge of its diffusion, base its bottom edge.
# Strip i carries d when i is even, s when odd (counted from the right for a
# mirrored device).
proc amp_fet {name type w l nf x base d g s mirror sd gate} {
    # The generator's gate via on a finger under 0.6 um sits 0.12 um from
    # the drain's Metal2, so such a gate is lifted on Metal1 first.
    set narrow [expr {$w < 0.6}]
    if {$type eq "p"} {
        device sg13_lv_pmos $name [expr {$x - 0.31}] [expr {$base - 0.31}] \
            w $w l $l nf $nf topc 1 botc 0 guard 0 viagate [expr {$narrow ? 0 : 100}]
    } else {
        device sg13_lv_nmos $name $x [expr {$base - 0.18}] \
            w $w l $l nf $nf topc 1 botc 0 guard 0 viagate [expr {$narrow ? 0 : 100}]
    }
    set p [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set k [expr {$mirror ? $nf - $i : $i}]
        set net [expr {$k % 2 == 0 ? $d : $s}]
        amp_stub $sd $net [expr {$x + 0.15 + $i*$p}] [expr {$base + 0.2}]
    }
    set top [expr {$base + $w}]
    set right [expr {$x + $nf*$p + 0.3}]
    set ::amp_dev($name) [list $type $x $right $top]
    if {$nf > 1} {
        rect metal1 [expr {$x + 0.15 + 0.5*$p - 0.1}] [expr {$top + 0.115}] \
            [expr {$x + 0.15 + ($nf - 0.5)*$p + 0.1}] [expr {$top + 0.325}]
    }
    set j [expr {$nf / 2}]
    if {$mirror} { set j [expr {$nf - 1 - $j}] }
    set xg [expr {$x + 0.15 + ($j + 0.5)*$p}]
    if {$narrow} {
        rect metal1 [expr {$xg - 0.15}] [expr {$top + 0.2}] [expr {$xg + 0.15}] [expr {$top + 0.95}]
        rect via1 [expr {$xg - 0.1}] [expr {$top + 0.65}] [expr {$xg + 0.1}] [expr {$top + 0.85}]
        amp_stub $gate $g $xg [expr {$top + 0.6}]
    } else {
        amp_stub $gate $g $xg [expr {$top + 0.1}]
    }
    return $right
}

proc amp_width {l nf} { return [expr {$nf*($l + 0.38) + 0.3}] }

# A row: centre devices left to right about the axis, then pairs outward.
# centre: {name w l nf d g s}; pairs: {left right w l nf {d g s} {d g s}}
proc amp_row {type base gap sd gate centre pairs} {
    set total [expr {-$gap}]
    foreach dev $centre {
        lassign $dev name w l nf
        set total [expr {$total + [amp_width $l $nf] + $gap}]
    }
    set x [expr {-$total/2.0}]
    set left $x
    foreach dev $centre {
        lassign $dev name w l nf d g s
        set x [expr {[amp_fet $name $type $w $l $nf [amp_x $x] $base $d $g $s 0 $sd $gate] - $::amp_axis + $gap}]
    }
    set right [expr {$x - $gap}]
    set edge [expr {min($left, -$right)}]
    foreach pair $pairs {
        lassign $pair nameL nameR w l nf netsL netsR
        set width [amp_width $l $nf]
        set edge [expr {$edge - $gap - $width}]
        amp_fet $nameL $type $w $l $nf [amp_x $edge] $base {*}$netsL 0 $sd $gate
        amp_fet $nameR $type $w $l $nf [amp_x [expr {-$edge - $width}]] $base {*}$netsR 1 $sd $gate
    }
    return $edge
}

# Well or substrate tap strip under a row, tied to the row's strips of its net
proc amp_tap {type net x1 x2 base} {
    set y1 [expr {$base - 1.6}]
    set y2 [expr {$base - 0.6}]
    if {$type eq "p"} {
        rect nwell [amp_x [expr {$x1 - 0.6}]] [expr {$y1 - 0.3}] [amp_x [expr {$x2 + 0.6}]] $::amp_welltop
        rect ntap [amp_x $x1] $y1 [amp_x $x2] $y2
        rect ntapc [amp_x [expr {$x1 + 0.2}]] [expr {$y1 + 0.25}] [amp_x [expr {$x2 - 0.2}]] [expr {$y2 - 0.25}]
    } else {
        rect ptap [amp_x $x1] $y1 [amp_x $x2] $y2
        rect ptapc [amp_x [expr {$x1 + 0.2}]] [expr {$y1 + 0.25}] [amp_x [expr {$x2 - 0.2}]] [expr {$y2 - 0.25}]
    }
    rect metal1 [amp_x $x1] $y1 [amp_x $x2] $y2
    lappend ::amp_taps [list $net [amp_x $x1] [amp_x $x2] [expr {($y1 + $y2)/2}]]
}

# Substrate tie column in the middle of the row's gap on the outer side of
# every NMOS of the row that reaches more than 18 um above the strip under it,
# joined to that strip: each part of N+Activ stays within 20 um of a tie
# (LU.b), with 2 um to spare for the rule's octagonal sizing. The column is
# 0.8 um wide, 0.35 um from the diffusions on either side of a 1.5 um gap,
# and mirrored with its pair.
proc amp_tap_columns {base gap} {
    foreach name [array names ::amp_dev] {
        lassign $::amp_dev($name) type x1 x2 top
        if {$type ne "n" || $top - ($base - 0.6) <= 18.0} { continue }
        set xc [expr {($x1 + $x2)/2.0 < $::amp_axis ? $x1 - $gap/2.0 : $x2 + $gap/2.0}]
        rect ptap [expr {$xc - 0.4}] [expr {$base - 1.0}] [expr {$xc + 0.4}] $top
        rect ptapc [expr {$xc - 0.2}] [expr {$base - 0.6}] [expr {$xc + 0.2}] [expr {$top - 0.25}]
        rect metal1 [expr {$xc - 0.4}] [expr {$base - 1.0}] [expr {$xc + 0.4}] $top
    }
}

# One resistor segment, generated once into a scratch cell and placed by
# name. layout/marks.py adds the EXTBlock and nSD that Magic leaves out.
proc amp_segment {gen w l} {
    set key $gen,$w,$l
    if {[info exists ::amp_segments($key)]} { return $::amp_segments($key) }
    load amp_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$gen SEG w $w l $l bar 0 guard 0
    set generated [lindex [cellname list children amp_scratch] end]
    set ::amp_segments($key) $generated
    load cca_amp
    return $generated
}

# Resistor as nseg equal segments in series, both ends on top
proc amp_res {name gen w l nseg x0 step base netA netB chan} {
    set seg [expr {double($l) / $nseg}]
    set hw [expr {$w/2 - 0.02}]
    for {set i 0} {$i < $nseg} {incr i} {
        set xc [amp_x [expr {$x0 + $i*$step}]]
        place [amp_segment $gen $w $seg] ${name}_$i [expr {$xc - $w/2}] [expr {$base - 0.43}]
        # head pads of a 0.5 um segment are under the Metal2 minimum area
        set hx [expr {max(0.18, $w/2 - 0.07)}]
        rect metal2 [expr {$xc - $hx}] [expr {$base - 0.425}] [expr {$xc + $hx}] [expr {$base + 0.2}]
        rect metal2 [expr {$xc - $hx}] [expr {$base + $seg - 0.2}] [expr {$xc + $hx}] [expr {$base + $seg + 0.425}]
        if {$i < $nseg - 1} {
            set xn [expr {$xc + $step}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$xc - $hw}] [expr {$base - 0.385}] [expr {$xn + $hw}] [expr {$base - 0.095}]
            } else {
                rect metal1 [expr {$xc - $hw}] [expr {$base + $seg + 0.095}] [expr {$xn + $hw}] [expr {$base + $seg + 0.385}]
            }
        }
    }
    amp_stub $chan $netA [amp_x $x0] [expr {$base + $seg + 0.1}]
    amp_stub $chan $netB [amp_x [expr {$x0 + ($nseg - 1)*$step}]] [expr {$base + $seg + 0.1}]
}

# MIM capacitor with its plates brought down to the channel below: the bottom
# plate by a Metal5 tab, the top plate by a TopMetal1 tab and a via stack.
proc amp_cap {name w x y top bottom chan {mirror 0}} {
    set x [amp_x $x]
    device cap_cmim $name $x $y w $w l $w
    set xb [expr {$mirror ? $x + $w + 0.6 - 1.5 : $x + 1.5}]
    rect metal5 [expr {$xb - 0.5}] [expr {$y - 3.0}] [expr {$xb + 0.5}] [expr {$y + 0.2}]
    rect via4 [expr {$xb - 0.1}] [expr {$y - 2.9}] [expr {$xb + 0.1}] [expr {$y - 2.7}]
    amp_column $bottom $xb [list $chan] "" [expr {$y - 2.6}]
    set xt [expr {$x + 0.3 + $w/2.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {$y - 5.5}] [expr {$xt + 1.0}] [expr {$y + 2.0}]
    rect metal5 [expr {$xt - 0.7}] [expr {$y - 7.0}] [expr {$xt + 0.7}] [expr {$y - 4.1}]
    rect via5 [expr {$xt - 0.5}] [expr {$y - 5.3}] [expr {$xt + 0.5}] [expr {$y - 4.3}]
    rect via4 [expr {$xt - 0.1}] [expr {$y - 6.8}] [expr {$xt + 0.1}] [expr {$y - 6.6}]
    amp_column $top $xt [list $chan] "" [expr {$y - 6.5}]
}

proc amp_pin {net layer x1 y1 x2 y2} {
    foreach var {x1 y1 x2 y2} { set $var [format %.3f [set $var]] }
    pin $net $layer $x1 $y1 $x2 $y2
    lappend ::pins(cca_amp,$net) [list $layer $x1 $y1 $x2 $y2]
}

proc amp_wires {} {
    # source, drain and gate stubs
    foreach stub $::amp_stubs {
        lassign $stub chan net x y
        set ty [amp_ty $chan $net]
        if {$ty < $y} {
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.25}] [expr {$x + 0.1}] $y
            foreach tap $::amp_taps {
                lassign $tap tnet tx1 tx2 tapy
                if {$tnet eq $net && $x > $tx1 && $x < $tx2 && $tapy < $y && $tapy > $ty} {
                    rect via1 [expr {$x - 0.1}] [expr {$tapy - 0.1}] [expr {$x + 0.1}] [expr {$tapy + 0.1}]
                }
            }
        } else {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.25}]
        }
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }

    # Metal4 columns
    foreach column $::amp_columns {
        lassign $column net x y1 y2 chans
        set hw [expr {$net eq "vdd" ? 1.0 : 0.15}]
        rect metal4 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
        foreach chan $chans {
            set ty [amp_ty $chan $net]
            rect via3 [expr {$x - $hw + 0.05}] [expr {$ty - 0.1}] [expr {$x + $hw - 0.05}] [expr {$ty + 0.1}]
        }
    }

    # tracks, checked for overlap on shared heights
    set drawn {}
    foreach key [lsort [array names ::amp_span]] {
        lassign [split $key ,] chan net
        lassign $::amp_span($key) x1 x2
        lassign $::amp_track($key) y h
        set x1 [expr {$x1 - 0.3}]
        set x2 [expr {$x2 + 0.3}]
        foreach other $drawn {
            lassign $other onet ox1 ox2 oy
            if {$oy == $y && $ox1 < $x2 + 0.3 && $ox2 > $x1 - 0.3} {
                puts "AMP TRACK CLASH $chan $net $onet"
            }
        }
        lappend drawn [list $net $x1 $x2 $y]
        rect metal3 $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    }
    set m4 {}
    foreach column $::amp_columns {
        lassign $column net x y1 y2
        foreach other $m4 {
            lassign $other onet ox oy1 oy2
            if {$onet ne $net && abs($ox - $x) < 0.8 && $oy1 < $y2 && $oy2 > $y1} {
                puts "AMP COLUMN CLASH $net $onet"
            }
        }
        lappend m4 [list $net $x $y1 $y2]
    }
}

proc draw_amp {} {
    load cca_amp
    foreach var {amp_track amp_span} { array unset ::$var }
    set ::amp_stubs {}
    set ::amp_columns {}
    set ::amp_taps {}
    array unset ::amp_dev
    array unset ::pins cca_amp,*
    set width [expr {2*$::amp_axis}]

    # CHANNELS AND ROWS, BOTTOM UP
    set y 3.0
    set y [amp_channel c0 $y {f1/f2 x1/x2 dp/dn gb1/gb2 cmg/cmd vbn vcp vbp2 enb}]
    set ::amp_track(c0,vss) {1.5 2.6}
    set nbase [expr {$y + 2.1}]
    set y [expr {$nbase + 20.0 + 0.9}]
    set y [amp_channel c1g $y {vbn f1/f2 en enb cmg cmd gb1/gb2 ng1/ng2}]
    set y [amp_channel c1s $y {vdd:1.0 pc1/pc2 x1/x2 dp/dn tail vbp2 vcp vcpr ib vbn gb1/gb2 cs1/cs2 enb}]
    set pbase [expr {$y + 2.1}]
    set y [expr {$pbase + 12.0 + 0.9}]
    set y [amp_channel c2g $y {vbp2 vcp x1/x2 ib en}]
    set y [amp_channel c2s $y {f1 f2 tail cs1/cs2 cmg/cmd}]
    set qbase [expr {$y + 2.1}]
    set y [expr {$qbase + 8.0 + 0.9}]
    set y [amp_channel c3 $y {cmi/vcm vin tail vip}]
    set rbase [expr {$y + 1.0}]
    set y [expr {$rbase + 22.5 + 1.0}]
    set y [amp_channel c4 $y {vbn outp zc1/zc2 dp ng1/ng2 outn x1/x2 dn cms vdd vcpr cs1/cs2}]
    set cbase [expr {$y + 7.5}]
    set height [expr {ceil($cbase + 25.6 + 1.5 + 3.0)}]

    # NMOS ROW
    set ngap 1.5
    set edge [amp_row n $nbase $ngap c0 c1g {
        {XMEN  0.5 0.13 1 enb en vss}
        {XMND0 1 0.13 1 vbn enb vss}
        {XMND1 1 0.13 1 cmg enb vss}
        {XMB2  10 3 2 vbn vbn vss}
        {XMB6  10 3 2 vcp vbn vss}
        {XMB9  10 3 2 vbp2 vbn vss}
    } {
        {XMCD1 XMCD2 20 2 1 {cmg cmg vss} {cmd cmd vss}}
        {XMND3 XMND4 4 0.13 1 {dp enb vss} {dn enb vss}}
        {XMND2 XMND5 1 0.13 1 {gb1 enb vss} {gb2 enb vss}}
        {XMB4 XMB4B 7 2 1 {gb1 f1 vss} {gb2 f2 vss}}
        {XMNC1 XMNC2 12 1 2 {x1 gb1 f1} {x2 gb2 f2}}
        {XMN1 XMN2 10.5 3 2 {f1 vbn vss} {f2 vbn vss}}
        {XMC1 XMC2 20 2 3 {f1 cmg vss} {f2 cmg vss}}
        {XMON1 XMON2 12 1.5 8 {dp ng1 vss} {dn ng2 vss}}
    }]
    amp_tap n vss [expr {$edge - 1.0}] [expr {-$edge + 1.0}] $nbase
    amp_tap_columns $nbase $ngap

    # PMOS ROW
    set ::amp_welltop [expr {$pbase + 12.0 + 0.5}]
    set edge [amp_row p $pbase 1.5 c1s c2g {
        {XMEP  1 0.13 1 enb en vdd}
        {XMPD0 2 0.13 1 ib en vdd}
        {XMB0  10 1 1 ib ib vdd}
        {XMB1  10 1 1 vbn ib vdd}
        {XMT   10 1 8 tail ib vdd}
        {XMB8  12 2 6 vbp2 vbp2 vdd}
        {XMB7  12 1 1 vcp vcp vcpr}
        {XMPD3 1 0.13 1 vbp2 en vdd}
    } {
        {XMPD1 XMPD2 2 0.13 1 {x1 en vdd} {x2 en vdd}}
        {XMB3 XMB3B 5 1 1 {gb1 ib vdd} {gb2 ib vdd}}
        {XMCT1 XMCT2 10 1 2 {cs1 ib vdd} {cs2 ib vdd}}
        {XMOP1 XMOP2 10 1 4 {dp x1 vdd} {dn x2 vdd}}
        {XMPC1 XMPC2 12 1 3 {x1 vcp pc1} {x2 vcp pc2}}
        {XMP1 XMP2 12 2 15 {pc1 vbp2 vdd} {pc2 vbp2 vdd}}
    }]
    amp_tap p vdd [expr {$edge - 1.0}] [expr {-$edge + 1.0}] $pbase

    # INPUT QUAD AND CMFB PAIR
    # ABBA with a dummy at each end, in one well on the tail
    set ::amp_welltop [expr {$qbase + 8.0 + 0.5}]
    set edge [amp_row p $qbase 1.0 c2s c3 {
        {XDL  8 1 2 tail tail tail}
        {XM1A 8 1 8 f1 vip tail}
        {XM2A 8 1 8 f2 vin tail}
        {XM2B 8 1 8 f2 vin tail}
        {XM1B 8 1 8 f1 vip tail}
        {XDR  8 1 2 tail tail tail}
    } {}]
    amp_tap p tail [expr {$edge - 1.0}] [expr {-$edge + 1.0}] $qbase
    set ::amp_welltop [expr {$qbase + 10.0 + 0.5}]
    set xa -40.0
    amp_fet XMCA p 10 1 4 [amp_x $xa] $qbase cmg cmi cs1 0 c2s c3
    amp_fet XMCB p 10 1 4 [amp_x [expr {-$xa - [amp_width 1 4]}]] $qbase cmd vcm cs2 1 c2s c3
    amp_tap p cs1 [expr {$xa - 1.0}] [expr {$xa + [amp_width 1 4] + 1.0}] $qbase
    amp_tap p cs2 [expr {-$xa - [amp_width 1 4] - 1.0}] [expr {-$xa + 1.0}] $qbase

    # RESISTORS
    amp_res XRCD rppd 0.5 45 2 -1.0 2.0 $rbase cs1 cs2 c4
    amp_res XRZ1 rppd 1.0 30 2 -7.0 2.0 $rbase dp zc1 c4
    amp_res XRZ2 rppd 1.0 30 2 5.0 2.0 $rbase zc2 dn c4
    amp_res XRS1 rhigh 0.5 170 8 -25.0 2.0 $rbase cms outp c4
    amp_res XRS2 rhigh 0.5 170 8 11.0 2.0 $rbase outn cms c4
    amp_res XRQ1 rhigh 0.5 170 8 -43.0 2.0 $rbase ng1 vbn c4
    amp_res XRQ2 rhigh 0.5 170 8 29.0 2.0 $rbase vbn ng2 c4
    amp_res XRB2 rppd 0.5 37 2 47.0 2.0 $rbase vcpr vdd c4

    # CAPACITORS
    amp_cap XCS1 8.2 -11.0 $cbase cms outp c4
    amp_cap XCS2 8.2 2.2 $cbase cms outn c4 1
    amp_cap XCC1 20 -36.0 $cbase x1 zc1 c4
    amp_cap XCC2 20 15.4 $cbase x2 zc2 c4 1
    amp_cap XCAB1 25 -66.6 $cbase ng1 x1 c4
    amp_cap XCAB2 25 41.0 $cbase ng2 x2 c4 1

    # METAL4 COLUMNS
    foreach {net x chans} {
        f1 -20.0 {c0 c1g c2s}
        gb1 -28.0 {c0 c1g c1s}
        cs1 -30.0 {c1s c2s c4}
        cmg -36.0 {c0 c1g c2s}
        ng1 -53.8 {c1g c4}
        x1 -25.7 {c0 c1s c2g c4}
        vbn -4.5 {c0 c1g c1s c4}
        tail -7.5 {c1s c2s c3}
        enb 4.5 {c0 c1g c1s}
        vcp 7.5 {c0 c1s c2g}
        vbp2 9.0 {c0 c1s c2g}
        vcpr 45.0 {c1s c4}
    } {
        amp_column $net [amp_x $x] $chans
        if {[string index $net end] in {1 g}} {
            set mirror [string map {f1 f2 gb1 gb2 cs1 cs2 cmg cmd ng1 ng2 x1 x2} $net]
            if {$mirror ne $net} {
                set chans2 $chans
                amp_column $mirror [amp_x [expr {-$x}]] $chans2
            }
        }
    }

    # PINS
    # Outputs reach the left edge on Metal3 and the top edge on Metal4.
    foreach {net x} {outp -14.2 dp -12.2 outn 14.2 dn 12.2} {
        set chans [expr {$net in {dp dn} ? {c0 c1s c4} : {c4}}]
        amp_column $net [amp_x $x] $chans "" $height
        amp_touch c4 $net 0.6
        amp_touch c4 $net [expr {$width - 3.0}]
        set ty [amp_ty c4 $net]
        amp_pin $net metal3 0 [expr {$ty - 0.6}] 1.2 [expr {$ty + 0.6}]
        amp_pin $net metal4 [expr {[amp_x $x] - 0.6}] [expr {$height - 1.5}] [expr {[amp_x $x] + 0.6}] $height
    }
    foreach net {vip vin} {
        amp_touch c3 $net 0.6
        set ty [amp_ty c3 $net]
        amp_pin $net metal3 0 [expr {$ty - 0.6}] 1.2 [expr {$ty + 0.6}]
    }
    foreach {net x chans} {cmi -40.0 {c3} cms 0.0 {c4} ib -6.0 {c1s c2g} en 6.0 {c1g c2g} vcm 40.0 {c3}} {
        amp_column $net [amp_x $x] $chans 0.0
        amp_pin $net metal4 [expr {[amp_x $x] - 0.6}] 0 [expr {[amp_x $x] + 0.6}] 1.5
    }

    # SUPPLY RAILS
    rect metal2 0 0 $width 3.0
    rect metal2 0 [expr {$height - 3.0}] $width $height
    rect metal3 0 [expr {$height - 3.0}] $width $height
    foreach x {-80.0 -50.0 -20.0 20.0 50.0 80.0} {
        rect via2 [expr {[amp_x $x] - 1.0}] [expr {$height - 2.8}] [expr {[amp_x $x] + 1.0}] [expr {$height - 0.2}]
    }
    foreach x {-75.0 75.0} {
        amp_column vdd [amp_x $x] {c1s c4} "" [expr {$height - 0.2}]
        rect via3 [expr {[amp_x $x] - 0.9}] [expr {$height - 2.8}] [expr {[amp_x $x] + 0.9}] [expr {$height - 0.2}]
    }
    amp_pin vss metal2 0 0 1.5 3.0
    amp_pin vss metal2 [expr {$width - 1.5}] 0 $width 3.0
    amp_pin vdd metal2 0 [expr {$height - 3.0}] 1.5 $height
    amp_pin vdd metal2 [expr {$width - 1.5}] [expr {$height - 3.0}] $width $height

    amp_wires
    puts "AMP SIZE $width x $height"
    save cca_amp
    writeall force {*}[cellname list children cca_amp]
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
    global out
    file delete -force [file join $out cap_array.mag]
    load cap_array

    # Pitches in um: unit Metal5 plate 17.53 square, TopMetal1 top plate 15.93
    set plate 8.765
    set top 7.965
    set gap 4.0
    set pitch_x 25.0
    set pitch_y [expr {2*$plate + $gap}]
    set columns 6
    set rows 8
    for {set i 0} {$i < $columns} {incr i} {
        set x($i) [expr {5.5 + $plate + $i*$pitch_x}]
    }
    for {set j 0} {$j < $rows} {incr j} {
        set y($j) [expr {$gap + $plate + $j*$pitch_y}]
    }
    set width [expr {$x(5) + 15.635}]
    set strip [expr {$y(7) + $plate}]
    set height [expr {$strip + 15.0}]

    # Unit roles: column 0 and 5, row 0 and 7 are the dummy ring.
    # Columns 1 to 4 hold P N N P; the feedback units sit side by side in
    # row 4 and their point images in row 3 are inner dummies, so both
    # sides keep the same input centroid.
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i == 0 || $i == 5 || $j == 0 || $j == 7} {
                set role($i,$j) dummy
            } elseif {$j == 3 && ($i == 1 || $i == 2)} {
                set role($i,$j) dummy
            } elseif {$j == 4 && $i == 3} {
                set role($i,$j) ap
            } elseif {$j == 4 && $i == 4} {
                set role($i,$j) an
            } elseif {$i == 1 || $i == 4} {
                set role($i,$j) cip
            } else {
                set role($i,$j) cin
            }
        }
    }
    # Track 1 (upper) takes the P side's bottom plates, track 2 the N side's
    array set track {cip 1 an 1 cin 2 ap 2}

    # UNITS
    device cap_cmim unit_0_0 [expr {$x(0) - $plate}] [expr {$y(0) - $plate}] w 16.33 l 16.33
    set unit [lindex [cellname list children cap_array] 0]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i == 0 && $j == 0} continue
            place $unit unit_${i}_$j [format %.3f [expr {$x($i) - $plate}]] \
                [format %.3f [expr {$y($j) - $plate}]]
        }
    }

    # METAL5 VSS MESH
    cap_rect metal5 0.5 0.6 4.9 $height
    for {set i 0} {$i < $columns} {incr i} {
        cap_rect metal5 [expr {$x($i) + 9.365}] 0.6 [expr {$x($i) + 15.635}] $height
    }
    for {set k 0} {$k < $rows} {incr k} {
        set base [expr {$k*$pitch_y}]
        cap_rect metal5 0.5 [expr {$base + 0.6}] $width [expr {$base + 3.4}]
    }
    cap_rect metal5 0.5 [expr {$strip + 0.6}] $width $height

    # BOTTOM PLATES
    # Every unit has the same Metal5 tab down into the gap below it. A
    # dummy's tab joins the vss strip; an active one lands on its track.
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set base [expr {$j*$pitch_y}]
            set edge [expr {$y($j) - $plate + 0.1}]
            set net $role($i,$j)
            if {$net eq "dummy"} {
                cap_rect metal5 [expr {$x($i) - 1}] [expr {$base + 3.3}] [expr {$x($i) + 1}] $edge
                continue
            }
            cap_erase metal5 [expr {$x($i) - 1.6}] [expr {$base + 0.6}] [expr {$x($i) + 1.6}] [expr {$base + 3.4}]
            set low [expr {$track($net) == 1 ? $base + 2.2 : $base + 0.8}]
            cap_rect metal5 [expr {$x($i) - 1}] $low [expr {$x($i) + 1}] $edge
            cap_rect via4 [expr {$x($i) - 0.9}] [expr {$low + 0.1}] [expr {$x($i) + 0.9}] [expr {$low + 0.9}]
            lappend taps($j,$net) $x($i)
        }
    }

    # Metal4 tracks: input nets to the spines on the left, outputs to the right edge
    set spine(cip) 1.0
    set spine(cin) 2.6
    for {set j 1} {$j < 7} {incr j} {
        set base [expr {$j*$pitch_y}]
        foreach net {cip cin an ap} {
            if {![info exists taps($j,$net)]} continue
            set low [expr {$track($net) == 1 ? $base + 2.2 : $base + 0.8}]
            set xs [lsort -real $taps($j,$net)]
            if {$net in {cip cin}} {
                cap_rect metal4 $spine($net) $low [expr {[lindex $xs end] + 1}] [expr {$low + 1}]
                cap_rect via3 [expr {$spine($net) + 0.05}] [expr {$low + 0.05}] \
                    [expr {$spine($net) + 0.95}] [expr {$low + 0.95}]
            } elseif {$net eq "an"} {
                cap_rect metal4 [expr {[lindex $xs 0] - 1}] $low $width [expr {$low + 1}]
                set output(an) [list metal4 [expr {$width - 1.2}] $low $width [expr {$low + 1}]]
            } else {
                # ap drops one row through its channel and runs on Metal3
                # under a vss Metal4 line, so it never runs beside an and is
                # screened from the cip track above it
                set xc [lindex $xs 0]
                set lane [expr {$xc + 12.0}]
                set down [expr {$low - $pitch_y}]
                cap_rect metal4 [expr {$xc - 1}] $low [expr {$lane + 1}] [expr {$low + 1}]
                cap_rect metal3 $lane $down [expr {$lane + 1}] [expr {$low + 1}]
                cap_rect metal3 $lane $down $width [expr {$down + 1}]
                cap_rect metal4 [expr {$width - 1.2}] $down $width [expr {$down + 1}]
                cap_rect metal4 $lane $down [expr {$width - 1.6}] [expr {$down + 1}]
                foreach spot [list [expr {$xc + 30}] [expr {$xc + 37}] [expr {$xc + 50}] [expr {$xc + 62}]] {
                    cap_rect via4 [expr {$spot - 0.9}] [expr {$down + 0.1}] [expr {$spot + 0.9}] [expr {$down + 0.9}]
                }
                cap_rect via3 [expr {$lane + 0.05}] [expr {$low + 0.05}] \
                    [expr {$lane + 0.95}] [expr {$low + 0.95}]
                cap_rect via3 [expr {$width - 1.15}] [expr {$down + 0.05}] \
                    [expr {$width - 0.05}] [expr {$down + 0.95}]
                set output(ap) [list metal4 [expr {$width - 1.2}] $down $width [expr {$down + 1}]]
            }
        }
    }
    set cip_top [expr {6*$pitch_y + 3.2}]
    set cin_top [expr {6*$pitch_y + 1.8}]
    cap_rect metal3 1.0 [expr {$pitch_y + 2.2}] 2.0 $cip_top
    cap_rect metal3 2.6 13.5 3.6 $cin_top

    # TOP PLATES
    # Active units tab east onto their column's trunk; dummies tab west onto
    # the vss shield of the channel to their left (column 0 tabs east onto
    # the vss rail of channel 0).
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$role($i,$j) ne "dummy" || $i == 0} {
                cap_rect metal6 [expr {$x($i) + 7.9}] [expr {$y($j) - 1}] [expr {$x($i) + 9.7}] [expr {$y($j) + 1}]
            } else {
                cap_rect metal6 [expr {$x($i) - 9.8}] [expr {$y($j) - 1}] [expr {$x($i) - 7.9}] [expr {$y($j) + 1}]
            }
        }
    }

    # Channels: trunk next to its own column, vss shield next to the following one
    set trunk_low [expr {$y(0) - $top}]
    foreach i {1 2 3 4} reach [list [expr {$strip + 10.78}] [expr {$strip + 3.5}] \
                                   [expr {$strip + 3.5}] [expr {$strip + 10.78}]] {
        cap_rect metal6 [expr {$x($i) + 9.605}] $trunk_low [expr {$x($i) + 11.605}] $reach
    }
    foreach i {1 2 3 4} reach [list [expr {$strip - 0.14}] [expr {$strip - 0.14}] \
                                   [expr {$strip - 0.14}] [expr {$strip + 14.42}]] {
        cap_rect metal6 [expr {$x($i) + 13.3}] 0.3 [expr {$x($i) + 15.3}] $reach
    }
    foreach i {0 5} {
        cap_rect metal6 [expr {$x($i) + 9.605}] 0.3 [expr {$x($i) + 15.3}] [expr {$strip + 14.42}]
    }
    cap_rect metal6 0.5 0.3 $width 2.3
    cap_rect metal6 0.5 [expr {$strip + 12.42}] $width [expr {$strip + 14.42}]

    # Virtual-ground buses above the array, vgn below vgp with vss between.
    # The vgn bus runs on past its trunks to nearly the vgp bus's length.
    cap_rect metal6 [expr {$x(1) + 13.3}] [expr {$strip + 1.5}] [expr {$x(4) + 7.965}] [expr {$strip + 3.5}]
    cap_rect metal6 [expr {$x(1) + 13.3}] [expr {$strip + 5.14}] [expr {$x(4) + 7.965}] [expr {$strip + 7.14}]
    cap_rect metal6 [expr {$x(1) + 9.605}] [expr {$strip + 8.78}] [expr {$x(4) + 11.605}] [expr {$strip + 10.78}]

    # TopVia1 from every vss TopMetal1 line to the Metal5 mesh
    for {set j 0} {$j < $rows} {incr j} {
        foreach i {1 2 3 4} {
            cap_rect via5 [expr {$x($i) + 13.72}] [expr {$y($j) - 6}] [expr {$x($i) + 14.88}] [expr {$y($j) + 6}]
        }
        foreach i {0 5} {
            cap_rect via5 [expr {$x($i) + 10.03}] [expr {$y($j) - 6}] [expr {$x($i) + 14.88}] [expr {$y($j) + 6}]
        }
    }
    foreach line [list 0.72 [expr {$strip + 12.84}]] {
        for {set i 0} {$i < $columns} {incr i} {
            cap_rect via5 [expr {$x($i) - 6}] $line [expr {$x($i) + 6}] [expr {$line + 1.16}]
        }
    }
    cap_rect via5 [expr {$x(2) - 6}] [expr {$strip + 5.56}] [expr {$x(2) + 6}] [expr {$strip + 6.72}]
    cap_rect via5 [expr {$x(3) - 6}] [expr {$strip + 5.56}] [expr {$x(3) + 6}] [expr {$strip + 6.72}]

    # METAL4 PLANE ABOVE THE ARRAY
    cap_rect metal4 0.5 [expr {$strip + 0.2}] $width $height
    foreach i {0 1 2 5} {
        foreach level {5.0 12.3} {
            cap_rect via4 [expr {$x($i) - 1}] [expr {$strip + $level}] [expr {$x($i) + 1}] [expr {$strip + $level + 2}]
        }
    }

    # Virtual grounds down to Metal4, to the top and right edges. The vgn
    # stack sits 20 um left of the vgp one; its longer Metal4 route brings
    # the extracted vgn and vgp totals within 0.3 fF of each other.
    foreach net {vgn vgp} offset {-20.0 0} centre {2.5 9.78} {
        set xc [expr {$x(4) + $offset}]
        set yc [expr {$strip + $centre}]
        cap_erase metal5 [expr {$xc - 2.2}] [expr {$yc - 1.28}] [expr {$xc + 2.2}] [expr {$yc + 1.28}]
        cap_erase metal4 [expr {$xc - 2.2}] [expr {$yc - 1.2}] $width [expr {$yc + 1.2}]
        cap_erase metal4 [expr {$xc - 1.2}] [expr {$yc - 1.2}] [expr {$xc + 1.2}] $height
        cap_rect metal5 [expr {$xc - 1.6}] [expr {$yc - 0.68}] [expr {$xc + 1.6}] [expr {$yc + 0.68}]
        cap_rect metal4 [expr {$xc - 1.6}] [expr {$yc - 0.6}] $width [expr {$yc + 0.6}]
        cap_rect metal4 [expr {$xc - 0.6}] [expr {$yc - 0.6}] [expr {$xc + 0.6}] $height
        cap_rect via5 [expr {$xc - 1.5}] [expr {$yc - 0.58}] [expr {$xc + 1.5}] [expr {$yc + 0.58}]
        cap_rect via4 [expr {$xc - 1.5}] [expr {$yc - 0.58}] [expr {$xc + 1.5}] [expr {$yc + 0.58}]
        set edge_pin($net,top) [list metal4 [expr {$xc - 0.6}] [expr {$height - 1.2}] [expr {$xc + 0.6}] $height]
        set edge_pin($net,right) [list metal4 [expr {$width - 1.2}] [expr {$yc - 0.6}] $width [expr {$yc + 0.6}]]
    }

    # VSS PINS
    cap_rect via4 0.6 [expr {$y(5) - 0.9}] 1.9 [expr {$y(5) + 0.9}]
    cap_rect via4 [expr {$width - 1.9}] [expr {$y(5) - 0.9}] [expr {$width - 0.1}] [expr {$y(5) + 0.9}]
    cap_rect via4 [expr {$x(1) - 0.9}] 0.7 [expr {$x(1) + 0.9}] 1.9
    set edge_pin(vss,left) [list metal4 0 [expr {$y(5) - 1}] 2.0 [expr {$y(5) + 1}]]
    set edge_pin(vss,right) [list metal4 [expr {$width - 2.0}] [expr {$y(5) - 1}] $width [expr {$y(5) + 1}]]
    set edge_pin(vss,bottom) [list metal4 [expr {$x(1) - 1}] 0 [expr {$x(1) + 1}] 2.0]
    set edge_pin(vss,top) [list metal4 [expr {$x(1) - 1}] [expr {$height - 2.0}] [expr {$x(1) + 1}] $height]
    set edge_pin(cip,left) [list metal3 0 [expr {$pitch_y + 2.2}] 2.0 [expr {$pitch_y + 3.2}]]
    set edge_pin(cin,left) [list metal3 0 13.5 3.6 14.5]
    set edge_pin(ap,right) $output(ap)
    set edge_pin(an,right) $output(an)

    # PORTS
    # ::pins(cap_array,NET,SIDE) holds every pin; ::pins(cap_array,NET) is the
    # right-hand one where a net has one, else the left-hand one.
    foreach key [lsort [array names edge_pin]] {
        lassign [split $key ,] net side
        set shape [list [lindex $edge_pin($key) 0]]
        foreach value [lrange $edge_pin($key) 1 end] {
            lappend shape [format %.3f $value]
        }
        pin $net {*}$shape
        set ::pins(cap_array,$net,$side) $shape
    }
    foreach net {vgp vgn cip cin ap an vss} {
        foreach side {right left} {
            if {[info exists ::pins(cap_array,$net,$side)]} {
                set ::pins(cap_array,$net) $::pins(cap_array,$net,$side)
                break
            }
        }
    }

    save cap_array
    load $unit
    save $unit
    load cap_array
}

proc cap_rect {layer x1 y1 x2 y2} {
    rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc cap_erase {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    erase $layer
}
# ---------------------------------------------------------------- CAPACITOR ARRAY END

# ---------------------------------------------------------------- BIAS
# Three rows of devices between routing channels, as in the amplifier:
# strips reach Metal3 tracks on Metal2 stubs, gates leave on the other side,
# and Metal4 columns join the channels. The lower NMOS row has its gates at
# the bottom, so both NMOS rows face the channel that holds the nodes
# between each mirror device and its cascode. The resistors sit beside the
# lower row and the capacitors stand in one column on the right, their top
# plates brought down to Metal4 columns in a corridor left of them.

namespace eval bias {
    variable pitch 0.8
}

# Tracks of one channel, listed top to bottom
proc bias::channel {name y0 nets} {
    variable pitch
    variable track
    set y $y0
    foreach net [lreverse $nets] {
        set y [expr {$y + $pitch/2 + 0.2}]
        set track($name,$net) [list $y 0.4]
        set y [expr {$y + $pitch/2}]
    }
    return [expr {$y + 0.4}]
}

proc bias::touch {chan net x} {
    variable track
    variable span
    if {![info exists track($chan,$net)]} { error "bias: no track for $net in $chan" }
    if {[info exists span($chan,$net)]} {
        lassign $span($chan,$net) x1 x2
        set span($chan,$net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($chan,$net) [list $x $x]
    }
}

proc bias::ty {chan net} {
    variable track
    return [lindex $track($chan,$net) 0]
}

# Metal2 stub from (x, y) to the net's track, Via2 at the track
proc bias::stub {chan net x y} {
    variable stubs
    lappend stubs [list $chan $net $x $y]
    touch $chan $net $x
}

# Metal4 column of one net through several channels, reaching extra heights
proc bias::column {net x chans {extra {}}} {
    variable columns
    set ys $extra
    foreach chan $chans {
        touch $chan $net $x
        lappend ys [ty $chan $net]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    lappend columns [list $net $x $y1 $y2 $chans]
}

# MOS with one finger: x is the left edge of its diffusion, base its bottom
# edge, d on the left strip and s on the right. The gate contact is on top
# and the strips leave downwards, or the other way round with down set.
proc bias::fet {name type w l x base d g s sd gate {down 0}} {
    # A gate via on a finger under 0.6 um comes too close to the drain's
    # Metal2, so such a gate is lifted on Metal1 first.
    set narrow [expr {$w < 0.6}]
    set viagate [expr {$narrow ? 0 : 100}]
    if {$type eq "p"} {
        device sg13_lv_pmos $name [expr {$x - 0.31}] [expr {$base - 0.31}] \
            w $w l $l nf 1 topc 1 botc 0 guard 0 viagate $viagate
    } else {
        device sg13_lv_nmos $name $x [expr {$base - ($down ? 0.37 : 0.18)}] \
            w $w l $l nf 1 topc [expr {!$down}] botc $down guard 0 viagate $viagate
    }
    set top [expr {$base + $w}]
    set xg [expr {$x + 0.34 + $l/2.0}]
    # dummy gates go straight to the rail on their side
    if {$g eq "vdd"} { set gate rt }
    if {$g eq "vss" && $down} { set gate rb }
    foreach net [list $d $s] xs [list [expr {$x + 0.15}] [expr {$x + 0.53 + $l}]] {
        stub $sd $net $xs [expr {$down ? $top - 0.2 : $base + 0.2}]
    }
    if {$down} {
        stub $gate $g $xg [expr {$base - 0.1}]
    } elseif {$narrow} {
        rect metal1 [expr {$xg - 0.15}] [expr {$top + 0.2}] [expr {$xg + 0.15}] [expr {$top + 0.95}]
        rect via1 [expr {$xg - 0.1}] [expr {$top + 0.65}] [expr {$xg + 0.1}] [expr {$top + 0.85}]
        stub $gate $g $xg [expr {$top + 0.6}]
    } else {
        stub $gate $g $xg [expr {$top + 0.1}]
    }
    return [expr {$x + 0.68 + $l}]
}

# Devices left to right from x: {name w l d g s}, gap between them
proc bias::row {type x base gap sd gate devices {down 0}} {
    foreach dev $devices {
        lassign $dev name w l d g s
        set x [expr {[fet $name $type $w $l $x $base $d $g $s $sd $gate $down] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Tap strip below a row, joined to every stub of its net that crosses it
proc bias::tap {type net x1 x2 base {welltop ""}} {
    variable taps
    set y1 [expr {$base - 1.6}]
    set y2 [expr {$base - 0.6}]
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.3}] [expr {$x2 + 0.6}] $welltop
        rect ntap $x1 $y1 $x2 $y2
        rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    } else {
        rect ptap $x1 $y1 $x2 $y2
        rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    }
    rect metal1 $x1 $y1 $x2 $y2
    lappend taps [list $net $x1 $x2 [expr {($y1 + $y2)/2}]]
}

# One resistor segment, generated once into its own scratch cell
proc bias::segment {gen w l} {
    variable segments
    set key $gen,$w,$l
    if {![info exists segments($key)]} {
        set scratch bias_scratch[array size segments]
        load $scratch
        box 0 0 0 0
        magic::gencell sg13g2::$gen SEG w $w l $l bar 0 guard 0
        set segments($key) [lindex [cellname list children $scratch] 0]
        load bias
    }
    return $segments($key)
}

# Segments side by side from xc0 (body centre), joined in series by Metal1
# at alternate ends. nets names node 0 (first top end) to node n (last
# free end); node i joins segments i-1 and i, at the bottom when i is odd.
# Top nodes rise to chan_up, bottom ones drop to chan_down; "" is left.
proc bias::chain {name gen w l n xc0 step base nets chan_up chan_down} {
    set hw [expr {$w/2 - 0.02}]
    set hx [expr {max(0.18, $w/2 - 0.07)}]
    set cell [segment $gen $w $l]
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$xc0 + $i*$step}]
        # by origin, the body's centre: the bounding box of an rppd is not
        # centred on its body
        box ${xc}um [expr {$base + $l/2.0}]um ${xc}um [expr {$base + $l/2.0}]um
        getcell $cell child 0 0
        identify ${name}_$i
        # head pads of a 0.5 um segment are under the Metal2 minimum area
        rect metal2 [expr {$xc - $hx}] [expr {$base - 0.425}] [expr {$xc + $hx}] [expr {$base + 0.2}]
        rect metal2 [expr {$xc - $hx}] [expr {$base + $l - 0.2}] [expr {$xc + $hx}] [expr {$base + $l + 0.425}]
        if {$i < $n - 1} {
            set xn [expr {$xc + $step}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$xc - $hw}] [expr {$base - 0.385}] [expr {$xn + $hw}] [expr {$base - 0.095}]
            } else {
                rect metal1 [expr {$xc - $hw}] [expr {$base + $l + 0.095}] [expr {$xn + $hw}] [expr {$base + $l + 0.385}]
            }
        }
    }
    for {set i 0} {$i <= $n} {incr i} {
        set net [lindex $nets $i]
        if {$net eq ""} continue
        set xc [expr {$xc0 + max(0, $i - 1)*$step}]
        if {$i % 2 == 1 && $i < $n} {
            stub $chan_down $net $xc [expr {$base - 0.1}]
        } else {
            stub $chan_up $net $xc [expr {$base + $l + 0.1}]
        }
    }
}

# MIM capacitor with its lower-left corner at (x, y). The top plate leaves
# to the left on TopMetal1 and drops to a Metal4 column at xcol.
proc bias::cap {name w x y xcol net chans} {
    device cap_cmim $name $x $y w $w l $w
    set yt [expr {$y + ($w + 1.2)/2}]
    rect metal6 [expr {$xcol - 1.0}] [expr {$yt - 1.0}] [expr {$x + 2.0}] [expr {$yt + 1.0}]
    rect via5 [expr {$xcol - 0.5}] [expr {$yt - 0.5}] [expr {$xcol + 0.5}] [expr {$yt + 0.5}]
    rect metal5 [expr {$xcol - 0.7}] [expr {$yt - 2.2}] [expr {$xcol + 0.7}] [expr {$yt + 0.7}]
    rect via4 [expr {$xcol - 0.1}] [expr {$yt - 2.0}] [expr {$xcol + 0.1}] [expr {$yt - 1.8}]
    column $net $xcol $chans [list [expr {$yt - 1.9}]]
}

proc bias::pin {net layer x1 y1 x2 y2} {
    foreach var {x1 y1 x2 y2} { set $var [format %.3f [set $var]] }
    ::pin $net $layer $x1 $y1 $x2 $y2
    set ::pins(bias,$net) [list $layer $x1 $y1 $x2 $y2]
}

proc bias::wires {} {
    variable stubs
    variable columns
    variable taps
    variable span
    variable track

    # stubs, and their clashes on Metal2
    set drawn {}
    foreach stub $stubs {
        lassign $stub chan net x y
        set t [ty $chan $net]
        set y1 [expr {min($y, $t - 0.25)}]
        set y2 [expr {max($y, $t + 0.25)}]
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
        foreach tap $taps {
            lassign $tap tnet tx1 tx2 tapy
            if {$tnet eq $net && $x > $tx1 && $x < $tx2 && $tapy > $y1 && $tapy < $y2} {
                rect via1 [expr {$x - 0.1}] [expr {$tapy - 0.1}] [expr {$x + 0.1}] [expr {$tapy + 0.1}]
            }
        }
        foreach other $drawn {
            lassign $other onet ox oy1 oy2
            if {$onet ne $net && abs($ox - $x) < 0.45 && $oy1 < $y2 && $oy2 > $y1} {
                puts "BIAS STUB CLASH $net $onet at $x $y"
            }
        }
        lappend drawn [list $net $x $y1 $y2]
    }

    # Metal4 columns
    set drawn {}
    foreach column $columns {
        lassign $column net x y1 y2 chans
        rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        foreach chan $chans {
            set t [ty $chan $net]
            rect via3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
        }
        foreach other $drawn {
            lassign $other onet ox oy1 oy2
            if {$onet ne $net && abs($ox - $x) < 0.6 && $oy1 < $y2 && $oy2 > $y1} {
                puts "BIAS COLUMN CLASH $net $onet at $x"
            }
        }
        lappend drawn [list $net $x $y1 $y2]
    }

    # Metal3 tracks
    foreach key [array names span] {
        lassign $span($key) x1 x2
        lassign $track($key) y h
        rect metal3 [expr {$x1 - 0.3}] [expr {$y - $h/2}] [expr {$x2 + 0.3}] [expr {$y + $h/2}]
    }
}

proc draw_bias {} {
    load bias
    box -100um -100um 1000um 1000um
    select area
    delete
    foreach var {track span segments} { array unset bias::$var }
    set bias::stubs {}
    set bias::columns {}
    set bias::taps {}
    array unset ::pins bias,*

    # CHANNELS AND ROWS, BOTTOM UP
    set bias::track(rb,vss) {1.25 2.5}
    set y [bias::channel c0 3.0 {vn vcmo}]
    set base_a [expr {$y + 2.1}]
    set y [bias::channel c1 [expr {$base_a + 8.5}] {
        kick kick_g live enb ib_ota2 vc ib_ota1 vp ib_cca vn b3 b2 b1 a2 a1 vss vcm top rs
    }]
    set base_b [expr {$y + 2.1}]
    set y [bias::channel c2 [expr {$base_b + 8.9}] {vdd top vp vn kick_g live enb vc en vss}]
    set base_p [expr {$y + 2.1}]
    set y [bias::channel c3 [expr {$base_p + 4.9}] {enb live en vp}]
    set x_cap 70.0
    set height [expr {max($y + 2.5, 74.5)}]     ;# the capacitor column needs 74.5
    set width [expr {$x_cap + 21.8}]
    set bias::track(rt,vdd) [list [expr {$height - 1.25}] 2.5]

    # MIRROR ROWS
    # Five equal units of the 1:4 pair in common centroid, M1 in the middle
    # and dummies at both ends, then the output mirrors; the cascodes stand
    # above in the same order, shifted so that no two stubs meet.
    set units {
        XDA0 vss vss vss  XDB0 vss vss vss
        XM2_0 a2 vn rs    XMc2_0 vp vc a2
        XM2_1 a2 vn rs    XMc2_1 vp vc a2
        XM1 a1 vn vss     XMc1 vn vc a1
        XM2_2 a2 vn rs    XMc2_2 vp vc a2
        XM2_3 a2 vn rs    XMc2_3 vp vc a2
        XDA1 vss vss vss  XDB1 vss vss vss
        XMo1 b1 vn vss    XMoc1 ib_cca vc b1
        XMo2 b2 vn vss    XMoc2 ib_ota1 vc b2
        XMo3 b3 vn vss    XMoc3 ib_ota2 vc b3
        XDA2 vss vss vss  XDB2 vss vss vss
    }
    set x 3.0
    foreach {lower d1 g1 s1 upper d2 g2 s2} $units {
        bias::fet $lower n 8 2 $x $base_a $d1 $g1 $s1 c1 c0 1
        bias::fet $upper n 8 1 [expr {$x + 0.5}] $base_b $d2 $g2 $s2 c1 c2
        set x [expr {$x + 3.4}]
    }
    set edge_a [expr {$x - 0.72}]
    bias::tap n vss 2.4 [expr {$edge_a + 0.6}] $base_a

    # SMALL NMOS
    set edge_b [bias::row n 41.0 $base_b 1.0 c1 c2 {
        {XMb    2   4    vc vc vss}
        {XMpd2  1   0.13 vn enb vss}
        {XMpd3  1   0.13 vc enb vss}
        {XMi1   0.5 0.13 enb en vss}
        {XMlive 0.5 0.13 live enb vss}
        {XMkn   0.5 0.13 kick_g live vss}
        {XMst   0.5 0.5  vp kick_g kick}
        {XMen   2   0.13 kick en vss}
    }]
    bias::tap n vss 2.9 [expr {$edge_b + 0.6}] $base_b

    # PMOS ROW
    # The core mirror in ABBA between dummies. M3, M4 and Msw are each
    # drawn as two parallel 4 um halves.
    set edge_p [bias::row p 3.0 $base_p 0.72 c2 c3 {
        {XDP0   4 2 vdd vdd vdd}
        {XM3_0  4 2 vn vp vdd}
        {XM4_0  4 2 vp vp vdd}
        {XM4_1  4 2 vp vp vdd}
        {XM3_1  4 2 vn vp vdd}
        {XDP1   4 2 vdd vdd vdd}
    }]
    set edge_p [bias::row p [expr {$edge_p + 1.5}] $base_p 1.0 c2 c3 {
        {XMpb   4   2    vc vp vdd}
        {XMrun  1   2    live vp vdd}
        {XMpd1  1   0.13 vp en vdd}
        {XMi2   1   0.13 enb en vdd}
        {XMkp   0.5 0.13 kick_g live vdd}
        {XMsw_0 4   0.13 top enb vdd}
        {XMsw_1 4   0.13 top enb vdd}
    }]
    bias::tap p vdd 2.4 [expr {$edge_p + 0.6}] $base_p [expr {$base_p + 4.5}]

    # RESISTORS
    # vcmo is the join of Rs3 and Rs4 (bottom), vcm that of Rs4 and Rs5 (top).
    bias::chain XRs rhigh 0.5 7 6 44.0 2.0 $base_a {top "" "" vcmo vcm "" vss} c1 c0
    bias::chain XR1 rppd 1 7.25 4 57.5 2.0 $base_a {rs "" "" "" vss} c1 c0

    # CAPACITORS
    # The Metal4 column of each top plate also joins its net's channels.
    set y_cap 3.5
    set caps {Ccmo 20 vcmo {c0} Ccm 20 vcm {c1} Clive 8 live {c1 c2 c3} Ckick 8 kick_g {c1 c2}}
    set xcol [expr {$x_cap - 1.8}]
    foreach {name w net chans} $caps {
        bias::cap X$name $w $x_cap $y_cap $xcol $net $chans
        set cap_y($name) $y_cap
        set y_cap [expr {$y_cap + $w + 1.2 + 2.0}]
        set xcol [expr {$xcol - 0.8}]
    }

    # Bottom plates: Ccmo to the vss rail, Ccm and Clive on to it through
    # Metal5 bridges, Ckick to the vdd rail.
    foreach x {5.0 16.0} {
        rect metal5 [expr {$x_cap + $x - 1.0}] 0.5 [expr {$x_cap + $x + 1.0}] [expr {$cap_y(Ccmo) + 0.5}]
        stack [expr {$x_cap + $x}] 1.25 3 5
        rect metal5 [expr {$x_cap + $x - 1.0}] [expr {$cap_y(Ccm) - 2.5}] [expr {$x_cap + $x + 1.0}] [expr {$cap_y(Ccm) + 0.5}]
    }
    rect metal5 [expr {$x_cap + 4.0}] [expr {$cap_y(Clive) - 2.5}] [expr {$x_cap + 6.0}] [expr {$cap_y(Clive) + 0.5}]
    set x [expr {$x_cap + 4.6}]
    rect metal5 [expr {$x - 1.0}] [expr {$cap_y(Ckick) + 8.7}] [expr {$x + 1.0}] [expr {$height - 0.5}]
    stack $x [expr {$height - 1.25}] 3 5

    # COLUMNS BETWEEN CHANNELS
    foreach {net x chans} {
        vss 19.2 {rb c1 c2}  vss 42.4 {rb c1 c2}
        vdd 18.2 {c2 rt}     vdd 40.6 {c2 rt}
        vn 20.2 {c0 c1 c2}   vp 21.2 {c1 c2 c3}   vc 22.2 {c1 c2}
        enb 23.2 {c1 c2 c3}  en 24.2 {c2 c3}      top 25.2 {c1 c2}
    } {
        bias::column $net $x $chans
    }

    # PINS
    foreach {net chan} {vcmo c0 vcm c1 ib_cca c1 ib_ota1 c1 ib_ota2 c1 en c2} {
        bias::touch $chan $net 0.6
        set t [bias::ty $chan $net]
        bias::pin $net metal3 0 [expr {$t - 0.6}] 1.2 [expr {$t + 0.6}]
    }
    set bias::span(rb,vss) [list 0.3 [expr {$width - 0.3}]]
    set bias::span(rt,vdd) [list 0.3 [expr {$width - 0.3}]]
    bias::wires
    bias::pin vss metal3 0 0 $width 2.5
    bias::pin vdd metal3 0 [expr {$height - 2.5}] $width $height

    puts "BIAS SIZE $width x $height"
    writeall force bias {*}[cellname list children bias]
}
# ---------------------------------------------------------------- BIAS END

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

# A block's pin in the core's coordinates, by index where the block keeps a
# list of rectangles for a net (amplifier) or by side (capacitor array)
proc core_pin {block net {index 0}} {
    if {[string is integer $index]} {
        set shape $::pins($block,$net)
        if {[llength [lindex $shape 0]] > 1} { set shape [lindex $shape $index] }
    } else {
        set shape $::pins($block,$net,$index)
    }
    lassign $shape layer x1 y1 x2 y2
    lassign $::origin($block) dx dy
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A block with its own origin at (x, y)
proc block {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify x$cell
    set ::origin($cell) [list $x $y]
}

# A straight wire between two points on one axis, its ends extended by half
# its width
proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Vias from metal N up to metal M at one point
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        rect via$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A path of alternating horizontal and vertical wires through the corners
# given, horizontal ones on hlayer, vertical ones on vlayer (metal numbers)
proc path {hlayer vlayer points} {
    set previous {}
    foreach {x y} $points {
        if {$previous ne ""} {
            lassign $previous px py
            set layer [expr {$py == $y ? $hlayer : $vlayer}]
            wire metal$layer $px $py $x $y
            if {$hlayer != $vlayer && $previous ne [lrange $points 0 1]} {
                stack $px $py [expr {min($hlayer, $vlayer)}] [expr {max($hlayer, $vlayer)}]
            }
        }
        set previous [list $x $y]
    }
}

proc centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc label_at {net rect} {
    lassign $rect layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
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

    load cca_open -silent
    block core_logic 10 10
    block chopper_n 60 32
    block cap_array 80 10
    block cca_amp 260 92.2
    block chopper 330 276
    block dc_pair 160 292

    # INPUT CHOPPER TO THE INPUT CAPACITORS
    lassign [centre [core_pin chopper_n op]] - y_op
    lassign [centre [core_pin cap_array cip]] - y_cip
    lassign [centre [core_pin chopper_n on]] - y_on
    lassign [centre [core_pin cap_array cin]] - y_cin
    path 3 3 [list 70.6 $y_op 76.0 $y_op 76.0 $y_cip 80.5 $y_cip]
    path 3 4 [list 70.6 $y_on 74.0 $y_on 74.0 $y_cin 80.5 $y_cin]

    # INPUT CHOPPER GATES
    set turn 71.0
    set top 39.5
    foreach gate {ga gc gd gb} {
        lassign [centre [core_pin core_logic $gate]] x0 y0
        lassign [core_pin chopper_n $gate] - x1 - x2 y_pin
        set xg [expr {($x1 + $x2) / 2.0}]
        path 3 4 [list [expr {$x0 - 0.2}] $y0 $turn $y0 $turn $top $xg $top]
        stack $xg $top 2 3
        wire metal2 $xg $top $xg $y_pin 0.2
        set turn [expr {$turn + 0.65}]
        set top [expr {$top + 0.65}]
    }

    # AMPLIFIER INPUTS
    # The virtual grounds stop short of the amplifier's inputs; cca_core
    # joins them one level up, so that the loop bench can open them.
    lassign [centre [core_pin cap_array vgp]] x_cap y_vgp
    lassign [centre [core_pin cap_array vgn]] - y_vgn
    lassign [centre [core_pin cca_amp vip]] x_amp y_vip
    lassign [centre [core_pin cca_amp vin]] - y_vin
    set x_end [expr {$x_amp - 1.8}]
    path 4 3 [list $x_cap $y_vgp 244.0 $y_vgp 244.0 $y_vip $x_end $y_vip]
    path 4 3 [list $x_cap $y_vgn 246.0 $y_vgn 246.0 $y_vin $x_end $y_vin]
    label_at vgp [list metal4 [expr {$x_end - 0.2}] [expr {$y_vip - 0.2}] [expr {$x_end + 0.2}] [expr {$y_vip + 0.2}]]
    label_at vgn [list metal4 [expr {$x_end - 0.2}] [expr {$y_vin - 0.2}] [expr {$x_end + 0.2}] [expr {$y_vin + 0.2}]]

    # AMPLIFIER OUTPUTS TO THE FEEDBACK CAPACITORS
    lassign [centre [core_pin cap_array an]] - y_an
    lassign [centre [core_pin cap_array ap]] - y_ap
    lassign [centre [core_pin cca_amp outn]] x_pin y_outn
    lassign [centre [core_pin cca_amp outp]] - y_outp
    wire metal4 $x_cap $y_an 236.5 $y_an
    wire metal4 $x_cap $y_ap 236.5 $y_ap
    set x_cap 236.5
    stack $x_cap $y_an 3 4
    stack $x_cap $y_ap 3 4
    # The outputs pass under the virtual grounds on Metal2, below a vss
    # plate on Metal3 that is tied to the amplifier's vss rail.
    set y_below [expr {min($y_vip, $y_vin) - 5.0}]
    set y_above [expr {max($y_vip, $y_vin) + 5.0}]
    foreach x {250.0 252.0} y_start [list $y_an $y_ap] {
        path 3 3 [list $x_cap $y_start $x $y_start $x $y_below]
        stack $x $y_below 2 3
        wire metal2 $x $y_below $x $y_above
        stack $x $y_above 2 3
    }
    wire metal3 250.0 $y_above 250.0 $y_outn
    stack 250.0 $y_outn 3 4
    wire metal4 250.0 $y_outn $x_pin $y_outn
    stack $x_pin $y_outn 3 4
    path 3 3 [list 252.0 $y_above 252.0 $y_outp $x_pin $y_outp]
    rect metal3 248.8 [expr {$y_below + 0.8}] 253.2 [expr {$y_above - 0.8}]
    lassign [centre [core_pin cca_amp vss]] x_rail y_rail
    path 3 3 [list 253.0 [expr {$y_below + 1.0}] 254.5 [expr {$y_below + 1.0}] 254.5 $y_rail]
    stack 254.5 $y_rail 2 3
    wire metal2 254.5 $y_rail $x_rail $y_rail

    # AMPLIFIER OUTPUTS TO THE OUTPUT CHOPPER
    lassign [centre [core_pin cca_amp outp 1]] x_outp y_top
    lassign [centre [core_pin cca_amp outn 1]] x_outn -
    lassign [centre [core_pin chopper ip]] - y_ip
    lassign [centre [core_pin chopper in]] x_in y_in
    wire metal4 $x_outp $y_top $x_outp $y_ip
    stack $x_outp $y_ip 3 4
    set x_in [expr {[lindex [core_pin chopper in] 3] - 0.4}]
    path 4 4 [list $x_outn $y_top $x_outn 270.0 $x_in 270.0 $x_in $y_in]
    stack $x_in $y_in 3 4

    # CHOP PHASES TO THE OUTPUT CHOPPER
    set gates {p1 {ga gb} p1b {gab gbb} p2 {gc gd} p2b {gcb gdb}}
    set k 0
    foreach {phase pins} $gates {
        lassign [centre [core_pin core_logic $phase]] x0 y0
        set x_left [expr {68.0 + 0.65 * $k}]
        set y_low [expr {1.5 + 0.65 * $k}]
        set x_right [expr {441.0 + 0.65 * $k}]
        set y_high [expr {284.0 + 0.65 * $k}]
        set xs {}
        foreach gate $pins {
            lassign [core_pin chopper $gate] - x1 - x2 y_pin
            lappend xs [expr {($x1 + $x2) / 2.0}]
        }
        set x_far [tcl::mathfunc::min {*}$xs]
        path 3 4 [list [expr {$x0 - 0.2}] $y0 $x_left $y0 $x_left $y_low $x_right $y_low \
            $x_right $y_high $x_far $y_high]
        foreach xg $xs {
            stack $xg $y_high 2 3
            wire metal2 $xg $y_high $xg $y_pin 0.2
        }
        incr k
    }

    # VIRTUAL GROUNDS AND OUTPUTS TO THE DC PATHS
    lassign [centre [core_pin cap_array vgp top]] x_vgp y_cap
    lassign [centre [core_pin cap_array vgn top]] x_vgn -
    lassign [centre [core_pin dc_pair vgp]] x_dcp y_dc
    lassign [centre [core_pin dc_pair vgn]] x_dcn -
    set y_dc [expr {$y_dc - 2.0}]
    path 3 4 [list $x_vgp $y_cap $x_vgp 240.0 $x_dcp 240.0 $x_dcp $y_dc]
    path 3 4 [list $x_vgn $y_cap $x_vgn 236.0 $x_dcn 236.0 $x_dcn $y_dc]
    foreach x [list $x_dcp $x_dcn] {
        stack $x $y_dc 2 4
        wire metal2 $x $y_dc $x [expr {$y_dc + 2.0}]
    }

    lassign [centre [core_pin dc_pair ap]] x_dc_ap -
    lassign [centre [core_pin dc_pair an]] x_dc_an -
    stack $x_outp 268.0 3 4
    path 3 4 [list $x_outp 268.0 $x_dc_ap 268.0 $x_dc_ap $y_dc]
    wire metal4 $x_outn $y_top $x_outn 272.0
    stack $x_outn 272.0 3 4
    path 3 4 [list $x_outn 272.0 $x_dc_an 272.0 $x_dc_an $y_dc]
    foreach x [list $x_dc_ap $x_dc_an] {
        stack $x $y_dc 2 4
        wire metal2 $x $y_dc $x [expr {$y_dc + 2.0}]
    }

    # SWITCH DRIVE TO THE DC PATHS AND RESET
    set x_up 76.6
    foreach net {rst rstb dc dcb} {
        lassign [centre [core_pin core_logic $net]] x0 y0
        lassign [centre [core_pin dc_pair $net]] x1 y1
        path 3 4 [list [expr {$x0 - 0.2}] $y0 $x_up $y0 $x_up $y1 $x1 $y1]
        set x_up [expr {$x_up + 0.65}]
    }

    # SUPPLIES
    # vss runs along the bottom on Metal5 and vdd along the top of the
    # amplifier, with a second vss line above it for the blocks up there.
    wire metal5 9.3 4.5 447.0 4.5 1.0
    wire metal5 9.3 287.0 437.5 287.0 1.0
    wire metal5 20.0 289.0 720.0 289.0 1.0
    wire metal5 447.0 4.5 447.0 289.0 1.0
    label_at vss {metal5 440.0 4.0 441.0 5.0}
    label_at vdd {metal5 420.0 286.5 421.0 287.5}

    stack 9.3 10.0 1 5
    wire metal5 9.3 10.0 9.3 4.5 1.0
    stack 9.3 13.78 1 5
    wire metal5 9.3 13.78 9.3 287.0 1.0

    lassign [core_pin chopper_n vss] - x1
    set x_ring [expr {$x1 + 0.2}]
    wire metal1 $x_ring 32.0 $x_ring 30.5
    rect metal1 [expr {$x_ring - 0.3}] 30.2 [expr {$x_ring + 0.3}] 30.8
    stack $x_ring 30.5 1 5
    wire metal5 $x_ring 30.5 $x_ring 4.5 1.0

    # the array's vss pads carry Metal5 already
    lassign [core_pin cap_array vss bottom] - x1 y1 x2 y2
    set x_pad [expr {($x1 + $x2) / 2.0}]
    wire metal5 $x_pad [expr {$y1 + 1.0}] $x_pad 4.5 1.0

    lassign [centre [core_pin cca_amp vss 1]] x_rail y_rail
    wire metal2 $x_rail $y_rail 437.5 $y_rail 1.0
    stack 437.5 $y_rail 2 5
    wire metal5 437.5 $y_rail 437.5 4.5 1.0
    lassign [centre [core_pin cca_amp vdd 1]] x_rail y_rail
    wire metal2 $x_rail $y_rail 437.5 $y_rail 1.0
    stack 437.5 $y_rail 2 5
    wire metal5 437.5 $y_rail 437.5 287.0 1.0

    foreach {net y_trunk} {vss 289.0 vdd 287.0} {
        lassign [core_pin chopper $net] - x1
        set x_ring [expr {$x1 + 0.2}]
        wire metal1 $x_ring 276.0 $x_ring 274.6
        rect metal1 [expr {$x_ring - 0.3}] 274.3 [expr {$x_ring + 0.3}] 274.9
        stack $x_ring 274.6 1 4
        wire metal4 $x_ring 274.6 $x_ring $y_trunk
        stack $x_ring $y_trunk 4 5
    }

    lassign [core_pin cap_array vss top] - x1 y1 x2 y2
    set x_pad [expr {($x1 + $x2) / 2.0}]
    wire metal4 $x_pad [expr {$y2 - 1.0}] $x_pad 289.0
    stack $x_pad 289.0 4 5

    lassign [core_pin dc_pair vss] - x1 y1 x2 y2
    set y_rail [expr {($y1 + $y2) / 2.0}]
    foreach x_tie [list [expr {$x1 + 3.0}] [expr {$x2 - 3.0}]] {
        stack $x_tie $y_rail 3 5
        wire metal5 $x_tie $y_rail $x_tie 289.0 1.0
    }
    lassign [core_pin dc_pair vdd] - x1 y1 x2 y2
    set y_rail [expr {($y1 + $y2) / 2.0}]
    set x_tie [expr {$x1 + 5.0}]
    stack $x_tie $y_rail 3 4
    wire metal4 $x_tie $y_rail $x_tie 287.0
    stack $x_tie 287.0 4 5

    # PORTS
    foreach {net block pin} {
        inp chopper_n ip  inn chopper_n in  outp chopper op  outn chopper on
        chop core_logic chop  rst core_logic rst  dcp core_logic dcp
        gp cca_amp vip  gn cca_amp vin  dap cca_amp dp  dan cca_amp dn
        cms cca_amp cms  cmi cca_amp cmi  ib cca_amp ib  en cca_amp en  vcm cca_amp vcm
        ap cap_array ap  an cap_array an
    } {
        lassign [core_pin $block $pin] layer x1 y1 x2 y2
        if {$block in {chopper_n chopper}} { set x2 [expr {$x1 + 0.5}] }
        label_at $net [list $layer $x1 $y1 $x2 $y2]
    }
    save cca_open
}
# ---------------------------------------------------------------- ASSEMBLY END

draw_amp
draw_dc_pair
draw_caps
draw_core
draw_bias

load cca_open
gds write cca_open.gds
load bias
gds write bias.gds
puts "layout written"
quit -noprompt
