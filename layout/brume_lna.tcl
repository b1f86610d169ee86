# ------------------------------------------------------------------
# brume_lna.tcl - macro top: the core and the register
# ------------------------------------------------------------------
# make gds runs it in build/layout after lna_core.tcl, with lna_ctrl.gds there.
# Lengths in um, to Magic's 5 nm units through u.

if {[catch {

snap internal
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# Via with the kit's enclosures
proc via {kind x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::${kind}_draw
}
# via2 centred at (x, y)
proc v2 {x y} { via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
# Port, its box open in the obstructions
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
# Core pins, in its own um
foreach {name x} {t0 73.0 t1 79.6 t2 86.2 t3 92.8 ibias 96.65 pdpin 166.2 pd 168.0} {
    set cpin($name) [expr {$CX + $x}]
}
# Register pins, from flow constraints
proc place_pin {args} {
    lassign [dict get $args -location] x y
    lassign [dict get $args -pin_size] w h
    set ::rpin([dict get $args -pin_name]) [list [expr {$::RX + $x - $w / 2}] \
        [expr {$::RY + $y - $h / 2}] [expr {$::RX + $x + $w / 2}] [expr {$::RY + $y + $h / 2}]]
}
proc read_pins {} { source ../../flow/lna_ctrl_pins.tcl }
read_pins

# ---- the two blocks, as GDS ----
gds readonly true
gds read lna_core.gds
gds read lna_ctrl.gds
# Blocks as this script expects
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

# ---- trim0..trim3 ----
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
# ---- ibias, shielded from trim3 (R37) ----
set x $cpin(ibias)
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$CY + 0.5}]
pin ibias m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 analog input
set x [expr {($cpin(t3) + $cpin(ibias)) / 2}]; set y [expr {$RY + 19.04}]
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$CY - 0.5}]
v2 $x $y
via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
rect m3 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
via via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]

# ---- pdc to the core's pd ----
lassign $rpin(pdc) x1 y1 x2 y2
rect m2 [expr {min($x1, $cpin(pd) - 0.18)}] $y1 [expr {max($x2, $cpin(pd) + 0.18)}] [expr {$CY + 0.5}]
# ---- PD to the core's pdpin ----
lassign $rpin(pd) x1 y1 x2 y2
set x $cpin(pdpin)
rect m2 [expr {min($x1, $x - 0.18)}] $y1 [expr {max($x2, $x + 0.18)}] [expr {$CY + 0.5}]
set xp 190.0; set yp [expr {$RY + 43.52 + 2.8}]
rect m3 [expr {$x - 0.2}] [expr {$yp - 0.3}] [expr {$xp + 0.2}] [expr {$yp + 0.3}]
v2 $x $yp
v2 $xp $yp
rect m2 [expr {$xp - 0.18}] 0.0 [expr {$xp + 0.18}] [expr {$yp + 0.3}]
pin pd m2 [expr {$xp - 0.18}] 0.0 [expr {$xp + 0.18}] 0.5 signal input

# ---- host pins, bottom edge ----
foreach {name port class} {clk clk input rst_n rst_n input we we input lock lock input
        d[0] d0 input d[1] d1 input d[2] d2 input d[3] d3 input locked locked output} {
    lassign $rpin($name) x1 y1 x2 y2
    pin $port m2 $x1 $y1 $x2 $y2 signal $class
}

# ---- VSS and VDD ----
set yr [expr {$CY + 70.5}]
set ys [expr {$RY + 19.04}]; set yd [expr {$RY + 32.64}]  ;# the register's VSS and VDD stripes
set xs [expr {$RX + 5.52 + 2.0}]                          ;# 2 um onto each stripe's left end
# VSS: met3 down to met5
rect m3 0.0 $yr [expr {$CX + 2.0}] [expr {$yr + 3.0}]
rect m3 0.0 [expr {$ys - 3.5}] 2.0 [expr {$yr + 3.0}]
via via3 0.4 [expr {$ys - 3.3}] 1.6 [expr {$ys - 2.1}]
rect m4 0.0 [expr {$ys - 3.5}] 2.0 [expr {$ys + 0.8}]
via via4 0.4 [expr {$ys - 0.6}] 1.6 [expr {$ys + 0.6}]
rect m5 0.0 [expr {$ys - 0.8}] $xs [expr {$ys + 0.8}]
# VDD: met4 down to met5
rect m4 0.0 $yr [expr {$CX + 2.0}] [expr {$yr + 3.0}]
rect m4 3.0 [expr {$yd - 0.8}] 5.0 [expr {$yr + 3.0}]
via via4 3.4 [expr {$yd - 0.6}] 4.6 [expr {$yd + 0.6}]
rect m5 3.0 [expr {$yd - 0.8}] $xs [expr {$yd + 0.8}]
# One label a box: port use fails on two.
pin vss m3 0.0 $yr 1.0 [expr {$yr + 1.3}] ground inout
pin vdd m4 0.0 [expr {$yr + 1.7}] 1.0 [expr {$yr + 3.0}] power inout

# ---- rfin and rfout ----
rect m4 0.0 [expr {$CY + 276.3}] [expr {$CX + 3.0}] [expr {$CY + 278.0}]
pin rfin m4 0.0 [expr {$CY + 276.3}] 1.0 [expr {$CY + 278.0}] analog input
pin rfout m3 [expr {$CX + 221.0}] [expr {$CY + 117.29}] [expr {$CX + 222.0}] [expr {$CY + 118.29}] analog output

property FIXED_BBOX "0 0 [u $W] [u $H]"
gds write brume_lna.gds

# ---- LEF obstructions, after the GDS ----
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
