# ---------------------------------------------------------------------------
# wires.tcl : parallel metal2 wires over the substrate, extracted
# ---------------------------------------------------------------------------
drc off
load wires -force
snap internal

# one 100 um wire, labelled at its left end
proc wire {name y width} {
    box 0um ${y}um 100um [expr {$y + $width}]um
    paint metal2
    box 0um ${y}um 0.1um [expr {$y + $width}]um
    label $name c metal2
}

# minimum width and spacing (0.14 um): a pair, a bundle of four, a lone wire
wire pair_a 0 0.14
wire pair_b 0.28 0.14
wire four_a 40 0.14
wire four_b 40.28 0.14
wire four_c 40.56 0.14
wire four_d 40.84 0.14
wire lone 80 0.14

# 0.3 um wide at 0.3 um spacing: a pair
wire wide_a 120 0.3
wire wide_b 120.6 0.3

save wires
extract style ngspice()
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o wires.spice
quit -noprompt
