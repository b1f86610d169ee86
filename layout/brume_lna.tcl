# brume_lna.tcl: the macro top of brume-lna (cells/brume_lna.spice): the drawn core lna_core
# (layout/lna_core.tcl) and the trim register lna_ctrl as the stock flow routed it (flow/run.sh),
# placed by hand coordinates and joined by hand-drawn wires, every port of brume_lna on the
# macro's boundary and labelled in this top cell. No router.
# Run in build/layout after lna_core.tcl, with the flow's 6_final.gds there as lna_ctrl.gds (make gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/brume_lna.tcl
# Writes brume_lna.gds and brume_lna.lef. Coordinates are in um and go to Magic in internal units
# (5 nm) through [u].
#
# Floorplan: the core (222 x 278.15) at (6, 49.52); the register (its die, 80.04 x 43.52) under
# the core at (105.69, 0), right of the core's t0..t3 and ibias, its bottom edge on the macro's;
# the macro 228 x 327.67.
#   - trim0..trim3 and ibias: met2 lines from the core's t0..t3 and ibias straight down, left of
#     the register, to the macro's bottom edge; the register's trim pins (its left edge) reach
#     them on met3.
#   - pdc up to the core's pd, the register's pd up to the core's pdpin (met2); PD from the
#     bottom edge right of the register, over to that line on met3.
#   - clk, rst_n, we, lock, d0..d3 and locked: the register's own pins, on the bottom edge.
#   - VSS (met3) and VDD (met4) down the macro's left side from the core's rails to met5 wires
#     onto the register's met5 stripes (VSS 19.04 um and VDD 32.64 um up its die).
#   - rfin, rfout, vdd and vss: the core's pins, carried to the left edge (rfin, vdd, vss) or
#     already on the right one (rfout).

if {[catch {

snap internal
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# A via with the kit's enclosures, over the box given.
proc via {kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::${kind}_draw
}
# via2 centred at (x, y)
proc v2 {x y} { via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
# A port: its metal, its label, its use and direction; its box stays open in the LEF's
# obstructions (where a router reaches it).
set pins [list]
proc pin {name layer x1 y1 x2 y2 use class} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
    port use $use
    port class $class
    lappend ::pins [list $layer $x1 $y1 $x2 $y2]
}

# ---- places ----
set CX 6.0;    set CY 49.52       ;# the core's origin
set RX 105.69; set RY 0.0         ;# the register's die origin
set W 228.0;   set H [expr {$CY + 278.15}]
# the core's pins (its own um, from layout/lna_core.tcl): met2 stubs 0.36 wide on its bottom
# edge (y 0 to 0.5), rfout met3 at its right edge, rfin met4 at its top left, vdd (met4) and vss
# (met3) on its left edge
foreach {name x} {t0 73.0 t1 79.6 t2 86.2 t3 92.8 ibias 96.65 pdpin 166.2 pd 168.0} {
    set cpin($name) [expr {$CX + $x}]
}
# the register's pins: its box on the macro, from the flow's own constraint file
proc place_pin {args} {
    lassign [dict get $args -location] x y
    lassign [dict get $args -pin_size] w h
    set ::rpin([dict get $args -pin_name]) [list [expr {$::RX + $x - $w / 2}] \
        [expr {$::RY + $y - $h / 2}] [expr {$::RX + $x + $w / 2}] [expr {$::RY + $y + $h / 2}]]
}
proc read_pins {} { source ../../flow/lna_ctrl_pins.tcl }
read_pins

# ---- the two blocks, as their GDS (copied to the output unchanged) ----
gds readonly true
gds read lna_core.gds
gds read lna_ctrl.gds
# the blocks as this script expects them: the core's fixed box, the register's drawing from its
# die's lower left corner up to its top edge's pins
foreach {cell want} [list lna_core "0 0 [u 222.0] [u 278.15]" lna_ctrl "0 0 * [u 43.52]"] {
    load $cell
    select top cell
    if {![string match $want [box values]]} { error "$cell spans [box values], not $want" }
}
load brume_lna
box values [u $CX] [u $CY] [u $CX] [u $CY]
getcell lna_core child 0 0 parent [u $CX] [u $CY]
box values [u $RX] [u $RY] [u $RX] [u $RY]
getcell lna_ctrl child 0 0 parent [u $RX] [u $RY]

# ---- trim0..trim3: the core's t line down to the bottom edge, the register's pin onto it ----
for {set b 0} {$b < 4} {incr b} {
    set x $cpin(t$b)
    lassign $rpin(trim\[$b\]) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$CY + 0.5}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect m3 $x1 $y1 $x2 $y2
    v2 $x $y
    pin trim$b m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 signal output
}
# ---- ibias: the core's pin straight down to the bottom edge, a vss shield between it and
# trim3 (down to the VSS met5 wire), whose edges kicked it 72 mV under VSS in power-down (R37) ----
set x $cpin(ibias)
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$CY + 0.5}]
pin ibias m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 analog input
set x [expr {($cpin(t3) + $cpin(ibias)) / 2}]; set y [expr {$RY + 19.04}]
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$CY - 0.5}]
v2 $x $y
via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
rect m3 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
via via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]

# ---- pdc: the register's pin up to the core's pd (one met2 box over both) ----
lassign $rpin(pdc) x1 y1 x2 y2
rect m2 [expr {min($x1, $cpin(pd) - 0.18)}] $y1 [expr {max($x2, $cpin(pd) + 0.18)}] [expr {$CY + 0.5}]
# ---- PD: the register's pd up to the core's pdpin; from the bottom edge right of the register,
# met2 up and met3 across to that line ----
lassign $rpin(pd) x1 y1 x2 y2
set x $cpin(pdpin)
rect m2 [expr {min($x1, $x - 0.18)}] $y1 [expr {max($x2, $x + 0.18)}] [expr {$CY + 0.5}]
set xp 190.0; set yp [expr {$RY + 43.52 + 2.8}]
rect m3 [expr {$x - 0.2}] [expr {$yp - 0.3}] [expr {$xp + 0.2}] [expr {$yp + 0.3}]
v2 $x $yp
v2 $xp $yp
rect m2 [expr {$xp - 0.18}] 0.0 [expr {$xp + 0.18}] [expr {$yp + 0.3}]
pin pd m2 [expr {$xp - 0.18}] 0.0 [expr {$xp + 0.18}] 0.5 signal input

# ---- the host's pins: the register's own, on the bottom edge, labelled here ----
foreach {name port class} {clk clk input rst_n rst_n input we we input lock lock input
        d[0] d0 input d[1] d1 input d[2] d2 input d[3] d3 input locked locked output} {
    lassign $rpin($name) x1 y1 x2 y2
    pin $port m2 $x1 $y1 $x2 $y2 signal $class
}

# ---- VSS and VDD: the core's rails (left edge, y 70.5 to 73.5 of the core) out to the macro's
# left edge, then down its left side to met5 wires along the register's met5 stripes ----
set yr [expr {$CY + 70.5}]
set ys [expr {$RY + 19.04}]; set yd [expr {$RY + 32.64}]  ;# the register's VSS and VDD stripes
set xs [expr {$RX + 5.52 + 2.0}]                          ;# 2 um onto each stripe's left end
# VSS: met3 from the core's rail, down x 0..2, via3 onto a met4 pad, via4 onto the met5 wire
rect m3 0.0 $yr [expr {$CX + 2.0}] [expr {$yr + 3.0}]
rect m3 0.0 [expr {$ys - 3.5}] 2.0 [expr {$yr + 3.0}]
via via3 0.4 [expr {$ys - 3.3}] 1.6 [expr {$ys - 2.1}]
rect m4 0.0 [expr {$ys - 3.5}] 2.0 [expr {$ys + 0.8}]
via via4 0.4 [expr {$ys - 0.6}] 1.6 [expr {$ys + 0.6}]
rect m5 0.0 [expr {$ys - 0.8}] $xs [expr {$ys + 0.8}]
# VDD: met4 from the core's rail, down x 3..5, via4 onto the met5 wire
rect m4 0.0 $yr [expr {$CX + 2.0}] [expr {$yr + 3.0}]
rect m4 3.0 [expr {$yd - 0.8}] 5.0 [expr {$yr + 3.0}]
via via4 3.4 [expr {$yd - 0.6}] 4.6 [expr {$yd + 0.6}]
rect m5 3.0 [expr {$yd - 0.8}] $xs [expr {$yd + 0.8}]
# the labels apart (one label to a port box)
pin vss m3 0.0 $yr 1.0 [expr {$yr + 1.3}] ground inout
pin vdd m4 0.0 [expr {$yr + 1.7}] 1.0 [expr {$yr + 3.0}] power inout

# ---- rfin (to the left edge) and rfout (the core's pin, on the right edge) ----
rect m4 0.0 [expr {$CY + 276.3}] [expr {$CX + 3.0}] [expr {$CY + 278.0}]
pin rfin m4 0.0 [expr {$CY + 276.3}] 1.0 [expr {$CY + 278.0}] analog input
pin rfout m3 [expr {$CX + 221.0}] [expr {$CY + 117.29}] [expr {$CX + 222.0}] [expr {$CY + 118.29}] analog output

property FIXED_BBOX "0 0 [u $W] [u $H]"
gds write brume_lna.gds

# ---- the LEF's obstructions: a cell of the kit's obstruction layers over the whole outline,
# each port's box cut out on its own layer, placed after the GDS is written (so none of it
# reaches the GDS): li1 and met1 to met5 closed to a chip's router but for the ports ----
load brume_lna_obs
box values 0 0 [u $W] [u $H]
foreach layer {obsli obsm1 obsm2 obsm3 obsm4 obsm5} {
    tech unlock $layer   ;# the kit's tech locks them
    paint $layer
}
foreach p $pins {
    lassign $p layer x1 y1 x2 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    erase obs$layer
}
load brume_lna
box values 0 0 0 0
getcell brume_lna_obs child 0 0 parent 0 0
select clear   ;# else lef write writes the selected cell
lef write brume_lna.lef -pinonly

} err]} {
    puts stderr "brume_lna.tcl: $err"
    exit 1
}
puts "brume_lna.tcl: wrote brume_lna.gds and brume_lna.lef ([format %.2f $W] x [format %.2f $H] um)"
quit -noprompt
