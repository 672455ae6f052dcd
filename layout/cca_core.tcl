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
