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
    return [expr {$x + $nf*$p + 0.3}]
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

# One resistor segment as a read-only GDS cell. Magic writes rppd and rhigh
# without EXTBlock (111/0), and rhigh without nSD (7/0), so both are added
# over the pSD of the generated segment, as the kit's PCell draws them.
proc amp_segment {gen w l} {
    set name [string map {. p} amp_${gen}_w${w}_l${l}]
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    load amp_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$gen SEG w $w l $l bar 0 guard 0
    set generated [lindex [cellname list children amp_scratch] end]
    load $generated
    gds write ${name}_raw.gds
    set layers [expr {$gen eq "rhigh" ? "111 7" : "111"}]
    exec python3 -c {
import sys
import klayout.db as db
src, dst, name = sys.argv[1:4]
layout = db.Layout()
layout.read(src)
cell = layout.top_cell()
cell.name = name
psd = cell.shapes(layout.layer(14, 0))
for number in sys.argv[4:]:
    cell.shapes(layout.layer(int(number), 0)).insert(psd)
layout.write(dst)
} ${name}_raw.gds $name.gds $name {*}$layers
    gds readonly true
    gds read $name.gds
    gds readonly false
    load cca_amp
    return $name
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
    set edge [amp_row n $nbase 1.5 c0 c1g {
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
proc draw_dc_pair {} {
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
