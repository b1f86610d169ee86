# ------------------------------------------------------------------
# lna_core.tcl - the core drawn from the kit's device generators
# ------------------------------------------------------------------
# make gds runs it in build/layout, writing lna_core.gds and .lef.
# Lengths in um, to Magic's 5 nm units through u; devices centred on their origin.

if {[catch {

# Counts, as in the schematic
set N_CP      9   ;# Cp: 7 x 7 um m3_1 units, g1 to vss
set N_CDC     11   ;# Cdc: stacked pairs (30 x 30 um m3_1 under m3_2), rfin to g1
set N_CG2      3   ;# Cg2: 30 x 30 um m3_1 units, g1 to g2
set N_CLAMP    4   ;# g1 clamp: units of each MOS (gate-grounded nfet, gate-to-vdd pfet)
set N_DECAP   12   ;# vcore decap: 10 x 10 um nfet gates
set NF_M      32   ;# M1 and M2: 10 um fingers
set N_FIX      8   ;# header: fixed units (gates on pbias); bits add 1, 2, 4, 8 units
set NF_UNIT    9   ;# header unit: 2 um fingers (w 18 l 0.5 nf 9)
set NF_REF     4   ;# Iref diode and the nbias copy: 2 um fingers each
set N_SINK    18   ;# follower sink: w 1 l 3 units of the nbias diode
set N_CN       4   ;# nbias filter: 10 x 10 um nfet gates
set NF_MF     16   ;# follower: 6 um fingers (w 96 l 0.15)
set NF_CD      8   ;# pbias decap: 11.5 um fingers (w 92 l 4)
set NSEG_RF    2   ;# RF: w 1.41 segments in series (l L_RF in all), both ends at its top
set NSEG_RG2   8   ;# Rg2: w 0.35 segments in series (l L_RG2 in all)
set NSEG_RB    4   ;# Rb: w 0.35 segments in series (l L_RB in all)
set ROWS_CP    4   ;# array shapes: Cp rows, Cdc columns, header rows (odd)
set COLS_CDC   4
set ROWS_H     5
# Lengths from the schematic
set L_RF      70.0
set L_RG2    118.0
set L_RB      60.0
set L_PU      12.0
set L_PDU     18.0
set L_RI      18.0

# Counts the floorplan cannot stretch
if {$N_CLAMP > 4} { error "N_CLAMP $N_CLAMP: the clamp rows under M1 hold 4 units" }
if {$N_CN > 4} { error "N_CN $N_CN: the nbias filter row beside the sink holds 4 gates" }
if {$N_CP < 1} { error "N_CP $N_CP: Cp needs one unit at least" }
if {$NSEG_RF % 2} { error "NSEG_RF $NSEG_RF: RF's two ends must lie at its top (an even count)" }

# Helpers
snap internal
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# Via with the kit's enclosures
proc via {kind x1 y1 x2 y2} {
    set min [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    # kit draws nothing when undersized
    if {$x2 - $x1 < $min - 1e-6 || $y2 - $y1 < $min - 1e-6} {
        error "$kind at ($x1, $y1) is under $min um"
    }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::${kind}_draw
}
# via1 and via2 stacked
proc via12 {x1 y1 x2 y2} {
    via via1 $x1 $y1 $x2 $y2
    via via2 $x1 $y1 $x2 $y2
}
# Vertical met2 line; via2
proc vline {x y1 y2} { rect m2 [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.13}] }
proc v2 {x y} { via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
# Generator device as a cell
proc dev {cell type params} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::${type}_defaults] $params]
    set p [sky130::${type}_check $p]
    sky130::${type}_draw $p
    save $cell
}
# Place a cell, optionally mirrored
proc put {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient == ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}
# Port on its own box
proc pin {name layer x1 y1 x2 y2 use} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
    port use $use
    port class inout
}

# Fingered MOS with a shorted dummy finger at each end (nf = active + 2): stripe j at
# cx + s0 + p*j; sources on met2 from cy - st2 to cy - st1, drains from cy + st1 to
# cy + st2; gate pads (half width pw, py1 to py2 off centre) barred top and bottom, alt 1
# where they alternate (l under 0.26); hw the finger's half width; ringv 0 keeps the ring
# off the source strap.
proc fingers {cx cy nf p s0 pw py1 py2 alt st1 st2 ring {hw 5.0} {ringv 1}} {
    set sx [list]
    for {set j 0} {$j <= $nf} {incr j} { lappend sx [expr {$cx + $s0 + $p * $j}] }
    set fx0 [expr {$cx + $s0 + $p * 0.5}]
    set last [expr {$nf - 1}]
    # End dummies shorted
    foreach {a b} [list 0 1 [expr {$nf - 1}] $nf] {
        rect m1 [expr {[lindex $sx $a] - 0.115}] [expr {$cy - $hw}] [expr {[lindex $sx $b] + 0.115}] [expr {$cy + $hw}]
    }
    set xa [expr {[lindex $sx 0] - 0.115}]; set xb [expr {$fx0 + $pw - 0.21}]
    set xc [expr {$cx + $s0 + $p * ($nf - 0.5) - $pw + 0.21}]; set xd [expr {[lindex $sx $nf] + 0.115}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * $py1}]; set y2 [expr {$cy + $side * $py2}]
        set ya [expr {$side > 0 ? $cy + $hw - 0.1 : $y2}]; set yb [expr {$side > 0 ? $y2 : $cy - $hw + 0.1}]
        # Dummy pads on this side
        set d0 [expr {!$alt || $side < 0}]
        set d1 [expr {!$alt || ($last % 2 == 1 ? $side > 0 : $side < 0)}]
        if {$d0} { rect m1 $xa $ya $xb $yb }
        if {$d1} { rect m1 $xc $ya $xd $yb }
        # Gate bar on this side
        set ks [list]
        for {set k 1} {$k < $last} {incr k} {
            if {!$alt || ($side > 0 && $k % 2 == 1) || ($side < 0 && $k % 2 == 0)} { lappend ks $k }
        }
        set xl [expr {$fx0 + $p * [lindex $ks 0] - $pw}]
        set xr [expr {$fx0 + $p * [lindex $ks end] + $pw}]
        set yo [expr {$cy + $side * ($py1 + 0.44)}]
        rect m1 $xl [expr {min($y1, $yo)}] $xr [expr {max($y1, $yo)}]
        set vy [expr {$cy + $side * ($py1 + 0.19)}]
        via via1 [expr {$xl + 0.1}] [expr {min($vy - $side * 0.13, $vy + $side * 0.13)}] [expr {$xr - 0.1}] [expr {max($vy - $side * 0.13, $vy + $side * 0.13)}]
    }
    # Source and drain vias
    for {set j 1} {$j < $nf} {incr j} {
        set x [lindex $sx $j]
        if {$j % 2 == 1} {
            via via1 [expr {$x - 0.13}] [expr {$cy - $st2 + 0.05}] [expr {$x + 0.13}] [expr {$cy - $st1 - 0.05}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$cy + $st1 + 0.05}] [expr {$x + 0.13}] [expr {$cy + $st2 - 0.05}]
        }
    }
    # Source strap onto the ring
    if {$ringv} {
        foreach x [list [expr {$cx - $ring}] [expr {$cx + $ring}]] {
            via via1 [expr {$x - 0.13}] [expr {$cy - $st2 + 0.05}] [expr {$x + 0.13}] [expr {$cy - $st1 - 0.05}]
        }
    }
    rect m2 [expr {$cx - $ring - 0.13}] [expr {$cy - $st2}] [expr {$cx + $ring + 0.13}] [expr {$cy - $st1}]
    rect m2 [lindex $sx 1] [expr {$cy + $st1}] [lindex $sx [expr {$nf - 1}]] [expr {$cy + $st2}]
}

# MOS capacitor, gates barred
proc capfet {cx cy n p pyi sides} {
    set hw [expr {$n * $p / 2}]
    foreach side $sides {
        set y1 [expr {$cy + $side * $pyi}]; set y2 [expr {$cy + $side * ($pyi + 0.44)}]
        rect m1 [expr {$cx - $hw + 0.165}] [expr {min($y1, $y2)}] [expr {$cx + $hw - 0.165}] [expr {max($y1, $y2)}]
        set vy [expr {$cy + $side * ($pyi + 0.19)}]
        via via1 [expr {$cx - $hw + 0.3}] [expr {$vy - 0.13}] [expr {$cx + $hw - 0.3}] [expr {$vy + 0.13}]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$cx - $hw + $j * $p}]
        via via1 [expr {$x - 0.13}] [expr {$cy - 0.55}] [expr {$x + 0.13}] [expr {$cy + 0.55}]
    }
    foreach x [list [expr {$cx - $hw - 0.57}] [expr {$cx + $hw + 0.57}]] {
        via via1 [expr {$x - 0.13}] [expr {$cy - 0.55}] [expr {$x + 0.13}] [expr {$cy + 0.55}]
    }
    rect m2 [expr {$cx - $hw - 0.7}] [expr {$cy - 0.6}] [expr {$cx + $hw + 0.7}] [expr {$cy + 0.6}]
}

# Resistor chain: nseg segments in series, the end dummies on the ring (the free
# end too where tail is 1), from the bottom end (start -1) or top (1). Returns
# the head boxes of the chain's two free ends.
proc reschain {x y nseg l tail {p 0.83} {hw 0.125} {start -1}} {
    set n [expr {$nseg + 2}]
    set h1 [expr {$l / 2 - 0.055}]; set h2 [expr {$l / 2 + 2.05}]
    set rr [expr {$n * $p / 2 + 0.325}]
    set xs [list]
    for {set j 0} {$j < $n} {incr j} { lappend xs [expr {$x + ($j - ($n - 1) / 2.0) * $p}] }
    set hy(1) [list [expr {$y + $h1}] [expr {$y + $h2}]]
    set hy(-1) [list [expr {$y - $h2}] [expr {$y - $h1}]]
    for {set i 1} {$i < $nseg} {incr i} {
        set sy [expr {$i % 2 == 1 ? -$start : $start}]
        rect m1 [expr {[lindex $xs $i] - $hw}] [lindex $hy($sy) 0] [expr {[lindex $xs [expr {$i + 1}]] + $hw}] [lindex $hy($sy) 1]
    }
    set sy [expr {$nseg % 2 == 0 ? $start : -$start}]
    set xn [lindex $xs $nseg]
    set last [list [expr {$xn - $hw}] [lindex $hy($sy) 0] [expr {$xn + $hw}] [lindex $hy($sy) 1]]
    if {$tail} { rect m1 [expr {$xn - $hw}] [lindex $hy($sy) 0] [expr {$x + $rr + 0.115}] [lindex $hy($sy) 1] }
    foreach sy {1 -1} {
        rect m1 [expr {$x - $rr - 0.115}] [lindex $hy($sy) 0] [expr {[lindex $xs 0] + $hw}] [lindex $hy($sy) 1]
        rect m1 [expr {[lindex $xs end] - $hw}] [lindex $hy($sy) 0] [expr {$x + $rr + 0.115}] [lindex $hy($sy) 1]
    }
    set x1 [lindex $xs 1]
    return [list [list [expr {$x1 - $hw}] [lindex $hy($start) 0] [expr {$x1 + $hw}] [lindex $hy($start) 1]] $last]
}

# Guard ring, the kit's routine
proc ring {cx cy gw gh type sides} {
    set d [dict merge $sky130::ruleset [dict create plus_diff_type ${type}sd plus_contact_type ${type}sc \
        sub_type [expr {$type == "n" ? "nwell" : "pwell"}] full_metal 1]]
    foreach side {l r t b} { dict set d viag$side [expr {[string first $side $sides] >= 0 ? 90 : 0}] }
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    sky130::guard_ring $gw $gh $d
    property FIXED_BBOX {}
}
# Tap strip
proc tapstrip {cx cy len type} {
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    sky130::draw_contact $len 0 0 0.08 0.17 ${type}sd ${type}sc li horz
}

# Device cells (w per finger)
set MIM1 sky130_fd_pr__cap_mim_m3_1
set MIM2 sky130_fd_pr__cap_mim_m3_2
set NFET sky130_fd_pr__nfet_01v8
set PFET sky130_fd_pr__pfet_01v8
set RP35 sky130_fd_pr__res_high_po_0p35
# lna_amp
dev cp_unit  $MIM1 {w 7 l 7}
dev c30_m31  $MIM1 {w 30 l 30}
dev c30_m32  $MIM2 {w 30 l 30}
set nfm [expr {$NF_M + 2}]
dev m1_dev   $NFET [list w 10 l 0.2 nf $nfm guard 1 viagl 100 viagr 100]
dev m2_dev   $PFET [list w 10 l 0.5 nf $nfm guard 1 viagl 100 viagr 100]
set l_rf [expr {$L_RF / $NSEG_RF}]
dev rf_dev   sky130_fd_pr__res_high_po_1p41 [list l $l_rf nx [expr {$NSEG_RF + 2}] viagl 100 viagr 100]
set l_rg2 [expr {$L_RG2 / $NSEG_RG2}]
dev rg2_dev  $RP35 [list l $l_rg2 nx [expr {$NSEG_RG2 + 2}] viagl 100 viagr 100]
dev cl_n     $NFET {w 2 l 0.5 nf 1 guard 1 viagb 100 viagt 100}
dev cl_p     $PFET {w 2 l 0.5 nf 1 guard 1 viagb 100 viagt 100}
set nd_a [expr {($N_DECAP + 1) / 2}]; set nd_b [expr {$N_DECAP / 2}]
dev decap_a  $NFET [list w 10 l 10 nf $nd_a guard 1 viagl 100 viagr 100]
dev decap_b  $NFET [list w 10 l 10 nf $nd_b guard 1 viagl 100 viagr 100]
# lna_dac header array
dev h_unit   $PFET [list w 2 l 0.5 nf $NF_UNIT guard 0]
dev h_half   $PFET [list w 2 l 0.5 nf [expr {$NF_REF / 2}] guard 0]
dev h_dummy  $PFET {w 2 l 0.5 nf 2 guard 0}
# lna_buf
dev cc_dev   $MIM1 {w 22 l 22}
set nfmf [expr {$NF_MF + 2}]
dev mf_dev   $NFET [list w 6 l 0.15 nf $nfmf guard 1 viagl 100 viagr 100]
set l_rb [expr {$L_RB / $NSEG_RB}]
dev rb_dev   $RP35 [list l $l_rb nx [expr {$NSEG_RB + 2}] viagl 100 viagr 100]
dev cn_dev   $NFET [list w 10 l 10 nf $N_CN guard 1 viagl 100 viagr 100]
dev s_h      $NFET {w 1 l 0.15 nf 1 guard 1}
dev s_fh     $NFET {w 4 l 0.15 nf 1 guard 1}
dev cw_dev   $NFET {w 10 l 10 nf 1 guard 1 viagl 100 viagr 100}
# lna_pd, and lna_buf's pull-up
dev pd_n     $NFET {w 2 l 0.15 nf 2 guard 1}
dev pd_p     $PFET {w 2 l 0.25 nf 6 guard 1}
dev pd_pu    $PFET [list w 0.42 l $L_PU nf 1 guard 1]
dev pd_pu1   $PFET [list w 0.42 l $L_PDU nf 1 guard 1]
dev pd_ri    $RP35 [list l $L_RI viagl 100 viagr 100]

# Small devices, li-only rings
dev s_n     $NFET {w 0.42 l 0.15 nf 1 guard 1}
dev s_p     $PFET {w 0.42 l 0.25 nf 1 guard 1}
dev s_p2    $PFET {w 0.84 l 0.25 nf 1 guard 1}
dev s_sw    $NFET {w 2 l 0.5 nf 1 guard 1}
dev s_pu    $PFET {w 1 l 0.5 nf 1 guard 1}
dev cap_tb  $NFET {w 2 l 1 nf 1 guard 1}
dev s_npd   $NFET {w 0.5 l 0.5 nf 1 guard 1}
dev s_nd    $NFET {w 1 l 3 nf 1 guard 1}
set ncd $NF_CD
dev cd_dev  $PFET [list w 11.5 l 4 nf $ncd guard 1 viagl 100 viagr 100]
# Generator geometry: stripe met1 x in and out, stripe half height, pad half
# width, pad y in and out, ring li x and y, stripe li x in and out
array set sd {
    s_n   {0.105 0.335 0.21 0.145 0.37 0.6 0.875 1.08 0.135 0.305}
    s_p   {0.155 0.385 0.21 0.145 0.415 0.645 0.925 1.125 0.185 0.355}
    s_p2  {0.155 0.385 0.42 0.145 0.625 0.855 0.925 1.335 0.185 0.355}
    s_sw  {0.28 0.51 1.0 0.23 1.16 1.39 1.05 1.87 0.31 0.48}
    s_pu  {0.28 0.51 0.5 0.23 0.705 0.935 1.05 1.415 0.31 0.48}
    cap_tb {0.53 0.76 1.0 0.48 1.16 1.39 1.3 1.87 0.56 0.73}
    s_npd {0.28 0.51 0.25 0.23 0.41 0.64 1.05 1.12 0.31 0.48}
    s_nd  {1.53 1.76 0.5 1.48 0.66 0.89 2.3 1.37 1.56 1.73}
    s_h   {0.105 0.335 0.5 0.145 0.66 0.89 0.875 1.37 0.135 0.305}
    s_fh  {0.105 0.335 2.0 0.145 2.16 2.39 0.875 2.87 0.135 0.305}
    cl_n  {0.28 0.51 1.0 0.23 1.16 1.39 1.05 1.87 0.31 0.48}
    cl_p  {0.28 0.51 1.0 0.23 1.205 1.435 1.05 1.915 0.31 0.48}
}
# Pull-up pfets: stripes follow l
foreach {cell l} [list pd_pu $L_PU pd_pu1 $L_PDU] {
    set hl [expr {$l / 2}]
    set sd($cell) [list [expr {$hl + 0.03}] [expr {$hl + 0.26}] 0.21 [expr {$hl - 0.02}] 0.415 0.645 [expr {$hl + 0.8}] 1.125 [expr {$hl + 0.06}] [expr {$hl + 0.23}]]
}
# Stripe out to a via1
proc stub {cell x y side tx} {
    lassign $::sd($cell) si so
    set ex [expr {$x + $side * ($si + $so) / 2}]
    rect m1 [expr {min($ex, $tx) - 0.13}] [expr {$y - 0.13}] [expr {max($ex, $tx) + 0.13}] [expr {$y + 0.13}]
    via via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
}
# Ring tied to a stripe
proc rtie {cell x y side} {
    lassign $::sd($cell) - - - - - - rx - li lo
    set a [expr {$x + $side * $rx}]; set b [expr {$x + $side * $li}]
    rect li [expr {min($a, $b)}] [expr {$y - 0.085}] [expr {max($a, $b)}] [expr {$y + 0.085}]
}
# Ring side to a via1
proc rtap {cell x y side ty tx} {
    lassign $::sd($cell) - - - - - - rx
    set cx [expr {$x + $side * ($rx - 0.085)}]
    box values [u [expr {$cx - 0.085}]] [u [expr {$ty - 0.085}]] [u [expr {$cx + 0.085}]] [u [expr {$ty + 0.085}]]
    sky130::mcon_draw vert
    rect m1 [expr {min($cx, $tx) - 0.13}] [expr {$ty - 0.13}] [expr {max($cx, $tx) + 0.13}] [expr {$ty + 0.13}]
    via via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
}
# Gate pad box, optionally grown
proc padbox {cell x y side {g 0}} {
    lassign $::sd($cell) - - - pw p1 p2
    set y1 [expr {$y + $side * $p1}]; set y2 [expr {$y + $side * ($p2 + $g)}]
    return [list [expr {$x - $pw}] [expr {min($y1, $y2)}] [expr {$x + $pw}] [expr {max($y1, $y2)}]]
}
# Join stacked devices' facing pads
proc padjoin {c1 y1 c2 y2 x} {
    lassign [padbox $c1 $x $y1 1] x1 a - -
    lassign [padbox $c2 $x $y2 -1] - - - b
    lassign $::sd($c1) - - - pw1
    lassign $::sd($c2) - - - pw2
    set pw [expr {min($pw1, $pw2)}]
    rect m1 [expr {$x - $pw}] $a [expr {$x + $pw}] $b
}
# Gate pad to a via1
proc padvia {cell x y side d} {
    lassign [padbox $cell $x $y $side] x1 y1 x2 y2
    set yv [expr {$y + $side * $d}]
    rect m1 $x1 [expr {min($y1, $yv)}] $x2 [expr {max($y2, $yv)}]
    set yc [expr {$yv - $side * 0.13}]
    via via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    return $yc
}
# Bottom gate pad to port
proc padpin {name cell x y d ybot} {
    set yc [padvia $cell $x $y -1 $d]
    rect m2 [expr {$x - 0.18}] $ybot [expr {$x + 0.18}] [expr {$yc + 0.18}]
    pin $name m2 [expr {$x - 0.18}] $ybot [expr {$x + 0.18}] [expr {$ybot + 0.5}] signal
}
# Inverter of s_n and s_p2
proc invpair {xc y L1 L2 R1} {
    set yp [expr {$y + 2.8}]
    put s_n $xc $y; put s_p2 $xc $yp
    padjoin s_n $y s_p2 $yp $xc
    stub s_n $xc $y -1 $L1; stub s_n $xc $y 1 $R1; rtie s_n $xc $y -1
    stub s_p2 $xc $yp -1 $L2; stub s_p2 $xc $yp 1 $R1; rtie s_p2 $xc $yp -1
}
# =====================================================================================
# lna_amp (ports rfin out vcore vdd vss)
# =====================================================================================
load lna_amp

# Plan: x positions and width
set cp_ncol [expr {($N_CP + $ROWS_CP - 1) / $ROWS_CP}]
# At least three Cp columns
set cp_span [expr {max($cp_ncol, 3)}]
set cg_x0 [expr {5.0 + ($cp_span - 1) * 9.4 + 4.43 + 5.04 + 15.93}]
set cg_px 34.0
set cg_right [expr {$cg_x0 + ($N_CG2 - 1) * $cg_px}]
set m1x 13.0; set m1y 56.0
set m2x [expr {$cg_x0 + 12.0}]; set m2y 56.0
set rgx [expr {$m2x + 23.0}]; set rgy 56.0
set nd_hw [expr {(($N_DECAP + 1) / 2) * 10.29 / 2}]
set dcx [expr {$m2x - (($NF_M + 2) * 0.79 / 2 + 0.57) - 1.8 + 4.0 + $nd_hw + 0.85}]
set vsb [expr {$rgx + 7.0}]
set cd_ncol0 [expr {$N_CDC < $COLS_CDC ? $N_CDC : $COLS_CDC}]
set amp_w [expr {max(20.0 + ($cd_ncol0 - 1) * 38.0 + 18.0, $cg_right + 16.07, $dcx + $nd_hw + 2.0, $vsb + 3.0)}]

# Cp array, by columns
set cp_x0 5.0; set cp_y0 78.0; set cp_px 9.4; set cp_py 8.2
set cp_rows [expr {$N_CP < $ROWS_CP ? $N_CP : $ROWS_CP}]
for {set k 0} {$k < $N_CP} {incr k} {
    set c [expr {$k / $ROWS_CP}]; set r [expr {$k % $ROWS_CP}]
    put cp_unit [expr {$cp_x0 + $c * $cp_px}] [expr {$cp_y0 + $r * $cp_py}]
}
set cp_top [expr {$cp_y0 + ($cp_rows - 1) * $cp_py}]
set cp_right [expr {$cp_x0 + ($cp_span - 1) * $cp_px}]
# Bottom plates: one met3 sheet
rect m3 [expr {$cp_x0 - 4.43}] [expr {$cp_y0 - 3.7}] [expr {$cp_right + 4.43}] [expr {$cp_top + 3.7}]
for {set c 0} {$c < $cp_ncol} {incr c} {
    set x [expr {$cp_x0 + $c * $cp_px}]
    set n [expr {min($ROWS_CP, $N_CP - $c * $ROWS_CP)}]
    set ytop [expr {$cp_y0 + ($n - 1) * $cp_py}]
    # Top plates: met4 spine
    rect m4 [expr {$x - 4.035}] [expr {$cp_y0 - 8.0}] [expr {$x + 2.575}] 107.5
    # Bottom-plate strips joined
    rect m4 [expr {$x + 3.93}] [expr {$cp_y0 - 3.64}] [expr {$x + 4.41}] [expr {$ytop + 3.64}]
}

# Cg2 row, g1 over g2
set cg_y0 90.0
for {set k 0} {$k < $N_CG2} {incr k} {
    set x [expr {$cg_x0 + $k * $cg_px}]
    put c30_m31 $x $cg_y0
    rect m4 [expr {$x - 15.535}] [expr {$cg_y0 + 14.0}] [expr {$x + 14.075}] 107.5
}
rect m3 [expr {$cg_x0 - 15.93}] [expr {$cg_y0 - 15.2}] [expr {$cg_right + 15.93}] [expr {$cg_y0 + 15.2}]

# g1 bus under Cdc
rect m4 0.5 107.0 $amp_w 109.0

# Cdc: stacked m3_1, m3_2 pairs
set cd_x0 20.0; set cd_y0 125.5; set cd_px 38.0; set cd_py 32.6
set cd_rows [expr {($N_CDC + $COLS_CDC - 1) / $COLS_CDC}]
set cd_ncol [expr {$N_CDC < $COLS_CDC ? $N_CDC : $COLS_CDC}]
for {set k 0} {$k < $N_CDC} {incr k} {
    set c [expr {$k % $COLS_CDC}]; set r [expr {$k / $COLS_CDC}]
    set x [expr {$cd_x0 + $c * $cd_px}]; set y [expr {$cd_y0 + $r * $cd_py}]
    put c30_m31 $x $y
    # 2.275 um west: cap2m.11
    put c30_m32 [expr {$x - 2.275}] $y h
    # m5 plate onto g1 strip
    rect m4 [expr {$x + 15.43}] [expr {$y - 14.0}] [expr {$x + 17.1}] [expr {$y + 14.0}]
    rect m5 [expr {$x + 13.9}] [expr {$y - 14.0}] [expr {$x + 16.9}] [expr {$y + 14.0}]
    via via4 [expr {$x + 15.6}] [expr {$y - 13.8}] [expr {$x + 16.78}] [expr {$y + 13.8}]
}
set cd_top [expr {$cd_y0 + ($cd_rows - 1) * $cd_py}]
set cd_right [expr {$cd_x0 + ($cd_ncol - 1) * $cd_px}]
# g1 plates, rfin columns, bus
via via3 [expr {$cd_x0 - 15.5}] 107.6 [expr {$cd_right + 15.5}] 108.9
for {set c 0} {$c < $cd_ncol} {incr c} {
    set x [expr {$cd_x0 + $c * $cd_px}]
    set n [expr {($N_CDC - $c + $COLS_CDC - 1) / $COLS_CDC}]
    set ytop [expr {$cd_y0 + ($n - 1) * $cd_py}]
    set xr [expr {$c < $cd_ncol - 1 ? $x + $cd_px - 15.93 : $x + 15.93}]
    rect m3 [expr {$x - 15.93}] 107.5 $xr [expr {$ytop + 15.2}]
    rect m4 [expr {$x - 19.02}] [expr {$cd_y0}] [expr {$x + 14.47}] [expr {$ytop + 15.5}]
    if {$ytop < $cd_top} {
        rect m4 [expr {$x - 19.02}] [expr {$ytop}] [expr {$x - 17.0}] [expr {$cd_top + 15.5}]
    }
}
rect m4 [expr {$cd_x0 - 19.02}] [expr {$cd_top + 15.45}] [expr {$cd_right + 14.47}] [expr {$cd_top + 17.45}]

# M1 with end dummies
put m1_dev $m1x $m1y
set m1r [expr {$nfm * 0.49 / 2 + 0.57}]
fingers $m1x $m1y $nfm 0.49 [expr {-$nfm * 0.49 / 2}] 0.145 5.16 5.39 1 1.9 3.1 $m1r
# M2, end dummies, ring vcore
put m2_dev $m2x $m2y
set m2r [expr {$nfm * 0.79 / 2 + 0.57}]
fingers $m2x $m2y $nfm 0.79 [expr {-$nfm * 0.79 / 2}] 0.23 5.205 5.435 0 1.9 3.1 $m2r

# g1 to M1, RF, clamps
set x2 [expr {$cp_x0 + ($cp_ncol > 1 ? $cp_px : 0.0) + 2.575}]
rect m4 [expr {$cp_x0 - 4.035}] 66.0 $x2 [expr {$cp_y0 - 8.0}]
via via3 [expr {$cp_x0 - 3.8}] 66.2 [expr {$x2 - 0.275}] 68.3
via via2 [expr {$cp_x0 - 3.7}] 66.3 [expr {$x2 - 0.375}] 68.2
set g1x1 [expr {$m1x - 10.2}]; set g1x2 [expr {$m1x - 9.6}]
rect m2 $g1x1 40.5 $g1x2 68.25
rect m2 $g1x1 [expr {$m1y + 5.17}] [expr {$m1x}] [expr {$m1y + 5.53}]

# RF: both heads at top
set rfx 30.5; set rfr [expr {($NSEG_RF + 2) * 1.89 / 2 + 0.325}]
set ygb [expr {$m1y - 5.35}]
set rfy [expr {$ygb - $l_rf / 2 - 1.0}]
put rf_dev $rfx $rfy
lassign [reschain $rfx $rfy $NSEG_RF $l_rf 0 1.89 0.655 1] rf_a rf_b
foreach h [list $rf_a $rf_b] {
    set hx [expr {([lindex $h 0] + [lindex $h 2]) / 2}]
    via via1 [expr {$hx - 0.5}] [expr {$ygb - 0.8}] [expr {$hx + 0.5}] [expr {$ygb + 0.8}]
}
set xa [expr {([lindex $rf_a 0] + [lindex $rf_a 2]) / 2}]
set xb [expr {([lindex $rf_b 0] + [lindex $rf_b 2]) / 2}]
rect m2 $g1x1 [expr {$ygb - 0.18}] [expr {$xa + 0.5}] [expr {$ygb + 0.18}]
rect m2 [expr {$xb - 0.4}] [expr {$ygb - 0.8}] [expr {$xb + 0.4}] [expr {$m1y + 3.1}]

# out: M1 to M2 drains
rect m2 [expr {$m1x - 8.0}] [expr {$m1y + 1.9}] [expr {$m2x + 8.0}] [expr {$m1y + 3.1}]

# g1 clamp rows, rings abutting
set dnx $m1x; set dny 46.5; set dpx $m1x; set dpy 41.0
set dw [expr {$N_CLAMP * 1.05}]
foreach {cell cy} [list cl_n $dny cl_p $dpy] {
    lassign $::sd($cell) - - - - p1 - - ry
    for {set i 0} {$i < $N_CLAMP} {incr i} {
        set x [expr {$dnx - $dw + 1.05 + $i * 2.1}]
        put $cell $x $cy
        rtie $cell $x $cy -1
        stub $cell $x $cy 1 [expr {$x + 0.395}]
        rect m1 [expr {$x - 0.2}] [expr {$cy + $p1}] [expr {$x + 0.2}] [expr {$cy + $ry - 0.03}]
    }
    rect m2 $g1x1 [expr {$cy - 0.45}] [expr {$x + 0.7}] [expr {$cy + 0.45}]
}
# Ring bottoms to vss, vdd
rect m1 [expr {$dnx - $dw + 0.03}] [expr {$dny - 1.87}] [expr {$m1x + $m1r + 0.115}] [expr {$dny - 1.70}]
rect m1 4.0 [expr {$dpy - 1.915}] [expr {$dpx + $dw - 0.03}] [expr {$dpy - 1.745}]

# g2 to M2 and Rg2
rect m3 [expr {$m2x - 10.0}] 62.0 [expr {$m2x + 10.0}] [expr {$cg_y0 - 15.0}]
rect m2 [expr {$m2x - 10.0}] 61.2 [expr {$m2x + 10.0}] 63.2
via via2 [expr {$m2x - 9.8}] 62.3 [expr {$m2x + 9.8}] 63.0
set g2x1 [expr {$m2x + $m2r + 0.4}]; set g2x2 [expr {$g2x1 + 0.6}]
rect m2 [expr {$m2x + 12.0}] [expr {$m2y + 5.215}] $g2x2 [expr {$m2y + 5.575}]
rect m2 [expr {$m2x + 12.0}] [expr {$m2y - 5.575}] $g2x2 [expr {$m2y - 5.215}]

# Rg2 chain, end dummies
put rg2_dev $rgx $rgy
lassign [lindex [reschain $rgx $rgy $NSEG_RG2 $l_rg2 1] 0] x1 y1 x2 y2
via via1 [expr {$x1 - 0.005}] [expr {$y1 + 0.2}] [expr {$x2 + 0.005}] [expr {$y2 - 0.2}]
rect m2 $g2x1 [expr {$y1 + 0.15}] [expr {$x2 + 0.005}] [expr {$y2 - 0.15}]
set rgring [expr {($NSEG_RG2 + 2) * 0.83 / 2 + 0.325}]
set rgy1 $y1
rect m2 $g2x1 [expr {$rgy1 + 0.15}] $g2x2 63.2

# vcore: M2 source to decap
set vcx1 [expr {$m2x - $m2r - 2.6}]; set vcx2 [expr {$vcx1 + 0.8}]
rect m2 $vcx1 [expr {$m2y - 3.1}] [expr {$m2x - $m2r}] [expr {$m2y - 1.9}]
rect m2 $vcx1 5.9 $vcx2 [expr {$m2y - 1.9}]

# Decap: two rows on vcore
foreach {cell n cy} [list decap_a $nd_a 25.5 decap_b $nd_b 11.5] {
    put $cell $dcx $cy
    capfet $dcx $cy $n 10.29 5.16 {1 -1}
    set hw [expr {$n * 10.29 / 2}]
    foreach side {1 -1} {
        set vy [expr {$cy + $side * 5.35}]
        rect m2 $vcx1 [expr {$vy - 0.18}] [expr {$dcx - $hw + 0.35}] [expr {$vy + 0.18}]
    }
}

# vss: trunk, drop and rail
set vsa [expr {$m1x + $m1r + 1.0}]
if {$cp_right + 4.43 < $vsa + 3.1} { error "the Cp sheet does not reach the vss trunk" }
rect m3 $vsa 0.5 [expr {$vsa + 1.5}] [expr {$cp_y0 - 3.7}]
rect m3 0.0 0.5 $amp_w 3.5
# Rings onto the trunk
rect m1 [expr {$vsa + 0.1}] [expr {$rfy - 0.5}] [expr {$rfx - $rfr + 0.115}] [expr {$rfy + 0.5}]
via12 [expr {$vsa + 0.2}] [expr {$rfy - 0.4}] [expr {$vsa + 1.3}] [expr {$rfy + 0.4}]
rect m1 [expr {$m1x + $m1r - 0.115}] 38.9 [expr {$m1x + $m1r + 0.115}] [expr {$m1y - 5.0}]
rect m1 [expr {$m1x + $m1r - 0.115}] 38.9 [expr {$vsa + 1.4}] 39.5
via12 [expr {$vsa + 0.2}] 38.95 [expr {$vsa + 1.3}] 39.45
# Rg2 ring, decaps onto drop
rect m3 $vsb 0.5 [expr {$vsb + 1.5}] [expr {$rgy - 5.0}]
set x [expr {$rgx + $rgring}]
rect m1 [expr {$x - 0.115}] [expr {$rgy - 6.0}] [expr {$vsb + 1.4}] [expr {$rgy - 5.0}]
via12 [expr {$vsb + 0.2}] [expr {$rgy - 5.9}] [expr {$vsb + 1.3}] [expr {$rgy - 5.1}]
foreach cy {25.5 11.5} {
    via via2 [expr {$vsb + 0.2}] [expr {$cy - 0.5}] [expr {$vsb + 1.3}] [expr {$cy + 0.5}]
}
# Cp sheet meets trunk directly

# vdd: clamp rings to rail
rect m1 4.0 [expr {$dpy - 2.5}] 5.6 [expr {$dpy - 1.06}]
via via1 4.1 [expr {$dpy - 2.4}] 5.5 [expr {$dpy - 1.7}]
rect m2 4.0 6.0 5.6 [expr {$dpy - 1.7}]
via via2 4.1 6.1 5.5 7.5
via via3 4.1 6.1 5.5 7.5
rect m4 4.0 0.5 5.6 7.6
rect m4 0.0 0.5 $amp_w 3.5

# out leaves east on met3
via via2 [expr {$m2x + 6.0}] [expr {$m1y + 2.0}] [expr {$m2x + 7.8}] [expr {$m1y + 3.0}]
rect m3 [expr {$m2x + 6.0}] [expr {$m1y + 1.9}] $amp_w [expr {$m1y + 3.1}]

# Block ports
pin rfin  m4 1.0 [expr {$cd_top + 15.6}] 3.0 [expr {$cd_top + 17.3}] signal
pin out   m3 [expr {$amp_w - 2.0}] [expr {$m1y + 1.95}] $amp_w [expr {$m1y + 3.05}] signal
pin vcore m2 $vcx1 40.0 $vcx2 42.0 signal
rect m3 0.0 0.5 2.0 3.5
rect m4 0.0 0.5 2.0 3.5
pin vss   m3 0.0 0.5 2.0 1.8 ground
pin vdd   m4 0.0 2.2 2.0 3.5 power
save lna_amp

# =====================================================================================
# lna_dac (ports vdd vss ibias t0 t1 t2 t3 pd pdb vcore nbias)
# =====================================================================================
load lna_dac

# Header array, common centroid
if {$NF_REF % 2} { error "NF_REF must be even: the reference devices are split in halves" }
set rows_h $ROWS_H
set sw [expr {$NF_UNIT * 0.79 + 1.6}]; set rh 7.6
set nslot [expr {$N_FIX + 15 + 2}]
set COLS_H [expr {($nslot + $rows_h - 1) / $rows_h}]
set nsl [expr {$rows_h * $COLS_H}]
set ax 10.0; set ay 6.0
# groups: name, gate net, units
set groups [list [list fix pbias $N_FIX] [list b3 g3 8] [list b2 g2 4] [list b1 g1 2] [list b0 g0 1]]
# Slot pairs by distance
set mid [expr {$nsl / 2}]
set pairs [list]
for {set i 0} {$i < $mid} {incr i} {
    set r [expr {$i / $COLS_H}]; set c [expr {$i % $COLS_H}]
    set d [expr {hypot(($r - ($rows_h - 1) / 2.0) * $rh, ($c - ($COLS_H - 1) / 2.0) * $sw)}]
    lappend pairs [list $d $i [expr {$nsl - 1 - $i}]]
}
set pairs [lsort -real -index 0 $pairs]
array set slot {}
for {set i 0} {$i < $nsl} {incr i} { set slot($i) dummy }
# Reference pair nearest the middle
set p0 [lindex $pairs 0]; set pairs [lrange $pairs 1 end]
set slot([lindex $p0 1]) refa; set slot([lindex $p0 2]) refb
# Odd units: centre or dummy-paired
set left [list]; set odd [list]
foreach g $groups {
    lassign $g name net n
    if {$n % 2} { lappend odd $net }
    lappend left [list $net [expr {$n / 2}] [expr {$n / 2}]]
}
if {[llength $odd] && $nsl % 2} { set slot($mid) [lindex $odd 0]; set odd [lrange $odd 1 end] }
foreach net $odd {
    set pp [lindex $pairs 0]; set pairs [lrange $pairs 1 end]
    set slot([lindex $pp 1]) $net
}
# Pairs to the least-placed group
foreach pp $pairs {
    set best -1; set bestf 0.0
    for {set g 0} {$g < [llength $left]} {incr g} {
        lassign [lindex $left $g] net rem tot
        if {$rem > 0 && double($rem) / $tot > $bestf} { set best $g; set bestf [expr {double($rem) / $tot}] }
    }
    if {$best < 0} { break }
    lassign [lindex $left $best] net rem tot
    lset left $best [list $net [expr {$rem - 1}] $tot]
    set slot([lindex $pp 1]) $net; set slot([lindex $pp 2]) $net
}
# Print the map, top first
for {set r [expr {$rows_h - 1}]} {$r >= 0} {incr r -1} {
    set row [list]
    for {set c 0} {$c < $COLS_H} {incr c} { lappend row [format %-6s $slot([expr {$r * $COLS_H + $c}])] }
    puts "header row $r: [join $row]"
}
# Channel lines above each row
# Slow lines flank g0, g1
set chan [list g0 pbias g1 nbias g2 g3]
proc line_y {r net} {
    global ay rh chan
    return [expr {$ay + $r * $rh + 2.2 + 0.6 * [lsearch $chan $net]}]
}
set xl_vc -3.0; set xl_vdd 1.2
set xcol [expr {$ax + ($COLS_H - 1) * $sw + 5.945 + 0.935 + 1.22 + 3.06}]
proc col_x {net} { global xcol chan; return [expr {$xcol + 0.8 * [lsearch $chan $net]}] }
set xend [expr {$ax + ($COLS_H - 1) * $sw + 5.945 + 1.5}]
# Unit wiring (gate vdd: dummy)
proc h_wire {x y nf gate {drain vcore}} {
    set s0 [expr {-$nf * 0.79 / 2}]
    set xl [expr {$x + $s0 + 0.165}]; set xr [expr {$x - $s0 - 0.165}]
    rect m1 $xl [expr {$y + 1.205}] $xr [expr {$y + 1.6}]
    rect m1 $xl [expr {$y - 1.435}] $xr [expr {$y - 1.205}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + $s0 + 0.79 * $j}]
        if {$j % 2 == 0 || $gate == "vdd"} {
            via via1 [expr {$sx - 0.13}] [expr {$y - 0.7}] [expr {$sx + 0.13}] [expr {$y - 0.44}]
        } elseif {$drain == "vcore"} {
            via via1 [expr {$sx - 0.13}] [expr {$y + 0.44}] [expr {$sx + 0.13}] [expr {$y + 0.7}]
        } else {
            # Reference drain: met3 riser
            via via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
            via via2 [expr {$sx - 0.14}] [expr {$y - 0.14}] [expr {$sx + 0.14}] [expr {$y + 0.14}]
            set ly [line_y [expr {int(round(($y - $::ay) / $::rh))}] $drain]
            rect m3 [expr {$sx - 0.15}] [expr {$y - 0.14}] [expr {$sx + 0.15}] [expr {$ly + 0.14}]
            via via2 [expr {$sx - 0.14}] [expr {$ly - 0.14}] [expr {$sx + 0.14}] [expr {$ly + 0.14}]
        }
    }
    if {$gate == "vdd"} {
        # Dummy: gate to first stripe
        set sx [expr {$x + $s0}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + 0.9}] [expr {$sx + 0.5}] [expr {$y + 1.435}]
        rect m1 [expr {$sx - 0.115}] [expr {$y - 1.435}] [expr {$sx + 0.5}] [expr {$y - 0.9}]
    } else {
        set ly [line_y [expr {int(round(($y - $::ay) / $::rh))}] $gate]
        set gx [expr {$x + ($nf % 2 ? 0.0 : 0.395)}]
        rect m1 [expr {$gx - 0.15}] [expr {$y + 1.4}] [expr {$gx + 0.15}] [expr {$ly + 0.18}]
        via via1 [expr {$gx - 0.13}] [expr {$ly - 0.13}] [expr {$gx + 0.13}] [expr {$ly + 0.13}]
    }
}
# Place and wire the slots
set nfh [expr {$NF_REF / 2}]
for {set r 0} {$r < $rows_h} {incr r} {
    set y [expr {$ay + $r * $rh}]
    for {set c 0} {$c < $COLS_H} {incr c} {
        set i [expr {$r * $COLS_H + $c}]
        set x [expr {$ax + $c * $sw}]
        switch $slot($i) {
            refa - refb {
                # Reference halves, mirrored in partner
                set sdir [expr {$slot($i) == "refa" ? -1 : 1}]
                put h_half [expr {$x + $sdir * 2.2}] $y
                put h_half [expr {$x - $sdir * 2.2}] $y
                h_wire [expr {$x + $sdir * 2.2}] $y $nfh pbias pbias
                h_wire [expr {$x - $sdir * 2.2}] $y $nfh pbias nbias
            }
            dummy { put h_unit $x $y; h_wire $x $y $NF_UNIT vdd }
            default { put h_unit $x $y; h_wire $x $y $NF_UNIT $slot($i) }
        }
    }
    foreach x [list [expr {$ax - 5.945}] [expr {$ax + ($COLS_H - 1) * $sw + 5.945}]] {
        put h_dummy $x $y
        h_wire $x $y 2 vdd
    }
    # Row vdd and vcore lines
    rect m2 $xl_vdd [expr {$y - 0.75}] [expr {$xend - 0.45}] [expr {$y - 0.39}]
    rect m2 $xl_vc [expr {$y + 0.39}] [expr {$xend - 0.45}] [expr {$y + 0.75}]
    via via2 [expr {$xl_vdd + 0.1}] [expr {$y - 0.72}] [expr {$xl_vdd + 1.4}] [expr {$y - 0.42}]
    via via2 [expr {$xl_vc + 0.1}] [expr {$y + 0.42}] [expr {$xl_vc + 1.4}] [expr {$y + 0.72}]
    # Channel lines to collectors
    foreach net $chan {
        set ly [line_y $r $net]
        rect m2 [expr {$ax - 5.0}] [expr {$ly - 0.18}] [expr {[col_x $net] + 0.2}] [expr {$ly + 0.18}]
        via via2 [expr {[col_x $net] - 0.14}] [expr {$ly - 0.14}] [expr {[col_x $net] + 0.14}] [expr {$ly + 0.14}]
    }
}
set ytop [expr {$ay + ($rows_h - 1) * $rh}]
# n-well ring, channel taps (LU.3)
set hx1 [expr {$ax - 5.945 - 0.935 - 1.22}]; set hx2 [expr {$ax + ($COLS_H - 1) * $sw + 5.945 + 0.935 + 1.22}]
set hy1 [expr {$ay - 2.6}]; set hy2 [expr {$ytop + 2.6}]
ring [expr {($hx1 + $hx2) / 2}] [expr {($hy1 + $hy2) / 2}] [expr {$hx2 - $hx1}] [expr {$hy2 - $hy1}] n lr
for {set r 0} {$r < $rows_h - 1} {incr r} {
    tapstrip [expr {($hx1 + $hx2) / 2}] [expr {$ay + $r * $rh + 1.95}] [expr {$hx2 - $hx1}] n
}
# Ring to each vdd line
for {set r 0} {$r < $rows_h} {incr r} {
    set y [expr {$ay + $r * $rh}]
    via via1 [expr {$hx1 - 0.13}] [expr {$y - 0.7}] [expr {$hx1 + 0.13}] [expr {$y - 0.44}]
}
# Trunks and collectors
rect m3 $xl_vc [expr {$ay - 2.0}] [expr {$xl_vc + 1.5}] [expr {$ytop + 1.0}]
rect m3 $xl_vdd [expr {$ay - 2.0}] [expr {$xl_vdd + 1.5}] [expr {$ytop + 1.0}]
foreach net $chan {
    set x [col_x $net]
    set yl [expr {$net == "pbias" ? -16.3 : ($net == "nbias" ? 1.6 : -1.2 + 0.8 * [string index $net 1])}]
    rect m3 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] [expr {[line_y [expr {$rows_h - 1}] $net] + 0.2}]
}

# Bit switches, one column each
set xsw0 [expr {$xcol + 9.0}]; set psw 6.6; set yb -14.0
set yj0 -1.0
set r_pb [expr {$yb - 2.0}]; set r_vdd [expr {$yb - 3.0}]; set r_vss [expr {$yb - 4.0}]
set ybot -19.5
for {set b 0} {$b < 4} {incr b} {
    set xc [expr {$xsw0 + $b * $psw}]
    set L3 [expr {$xc - 2.75}]; set L2 [expr {$xc - 2.15}]; set L1 [expr {$xc - 1.55}]
    set R1 [expr {$xc + 1.55}]; set R2 [expr {$xc + 2.15}]
    set yTN $yb; set yIN [expr {$yb + 2.8}]; set yIP [expr {$yb + 5.6}]
    set yU [expr {$yb + 8.4}]; set yTP [expr {$yb + 11.0}]
    # Gate chain; tbb to XTP
    invpair $xc $yIN $L1 $L2 $R1
    put s_n $xc $yTN; put s_p $xc $yU; put s_p $xc $yTP
    padjoin s_n $yTN s_n $yIN $xc
    padjoin s_p2 $yIP s_p $yU $xc
    rect m1 {*}[padbox s_p $xc $yU 1 0.07]
    rect m1 {*}[padbox s_p $xc $yTP 1 0.07]
    lassign [padbox s_p $xc $yTP -1] x1 y1 - y2
    rect m1 $x1 $y1 [expr {$R1 + 0.13}] $y2
    via via1 [expr {$R1 - 0.13}] [expr {$y1 - 0.015}] [expr {$R1 + 0.13}] [expr {$y2 + 0.015}]
    # t input to edge
    padpin t$b s_n $xc $yTN 1.5 $ybot
    # stripes
    stub s_n $xc $yTN -1 $L3; stub s_n $xc $yTN 1 $R2
    stub s_p $xc $yU -1 $L2; stub s_p $xc $yU 1 $R2; rtie s_p $xc $yU -1
    stub s_p $xc $yTP -1 $L3; stub s_p $xc $yTP 1 $R2
    # Rings: XTN vss, XTP vdd
    rtap s_n $xc $yTN -1 [expr {$yTN - 0.75}] $L1
    rtap s_p $xc $yTP -1 [expr {$yTP + 0.75}] $L2
    # lines
    vline $L3 $r_pb $yTP; v2 $L3 $r_pb
    vline $L2 $r_vdd [expr {$yTP + 0.75}]; v2 $L2 $r_vdd
    vline $L1 $r_vss $yIN; v2 $L1 $r_vss
    vline $R1 $yIN [expr {$yTP - 0.53}]
    set yj [expr {$yj0 + 0.8 * $b}]
    vline $R2 $yTN $yj
    set xg [col_x g$b]
    rect m2 [expr {$xg - 0.2}] [expr {$yj - 0.18}] [expr {$R2 + 0.18}] [expr {$yj + 0.18}]
    v2 $xg $yj
    # t_b's load XCb under XTN: gate on t_b (R1), channel and ring on vss (the r_vss rail)
    set yC [expr {$yb - 3.45}]
    put cap_tb $R1 $yC
    rtie cap_tb $R1 $yC -1; rtie cap_tb $R1 $yC 1
    vline $R1 [padvia cap_tb $R1 $yC 1 1.5] $yIN
    set xt [expr {$R1 + 1.215}]
    rtap cap_tb $R1 $yC 1 $r_vss $xt
    v2 $xt $r_vss
}

# IBIAS switch and pbias pull-up
set xc [expr {$xsw0 + 4 * $psw}]
set L3 [expr {$xc - 2.75}]; set L2 [expr {$xc - 2.15}]; set L1 [expr {$xc - 1.55}]; set R2 [expr {$xc + 2.15}]
set ySW $yb; set yPU [expr {$yb + 3.7}]
put s_sw $xc $ySW; put s_pu $xc $yPU
padjoin s_sw $ySW s_pu $yPU $xc
rect m1 {*}[padbox s_pu $xc $yPU 1 0.07]
padpin pdb s_sw $xc $ySW 2.4 $ybot
stub s_sw $xc $ySW -1 $L3; stub s_sw $xc $ySW 1 $R2
stub s_pu $xc $yPU -1 $L2; stub s_pu $xc $yPU 1 $R2; rtie s_pu $xc $yPU -1
rtap s_sw $xc $ySW -1 [expr {$ySW - 1.4}] $L1
vline $L3 $ybot $ySW
pin ibias m2 [expr {$L3 - 0.18}] $ybot [expr {$L3 + 0.18}] [expr {$ybot + 0.5}] signal
vline $L2 $r_vdd $yPU; v2 $L2 $r_vdd
vline $L1 $r_vss [expr {$ySW - 1.4}]; v2 $L1 $r_vss
vline $R2 $r_pb $yPU; v2 $R2 $r_pb

# nbias diode and pull-down
set xc [expr {$xsw0 + 5 * $psw}]
set L1 [expr {$xc - 2.75}]; set R1 [expr {$xc + 2.75}]
set yNP $yb; set yND [expr {$yb + 3.2}]
put s_npd $xc $yNP; put s_nd $xc $yND
rect m1 {*}[padbox s_npd $xc $yNP 1 0.07]
padpin pd s_npd $xc $yNP 2.4 $ybot
stub s_npd $xc $yNP -1 $L1; stub s_npd $xc $yNP 1 $R1; rtie s_npd $xc $yNP -1
stub s_nd $xc $yND -1 $L1; stub s_nd $xc $yND 1 $R1; rtie s_nd $xc $yND -1
# XND gate to drain
rect m1 [expr {$xc + 1.3}] [expr {$yND + 0.4}] [expr {$xc + 1.76}] [expr {$yND + 0.89}]
vline $L1 $r_vss $yND; v2 $L1 $r_vss
set yj [expr {$yj0 + 0.8 * 4}]
vline $R1 $yNP $yj
set xg [col_x nbias]
rect m2 [expr {$xg - 0.2}] [expr {$yj - 0.18}] [expr {$R1 + 0.18}] [expr {$yj + 0.18}]
v2 $xg $yj
pin nbias m2 [expr {$R1 - 0.18}] [expr {$yj - 0.18}] [expr {$R1 + 0.18}] [expr {$yj + 0.18}] signal

# XCD: pbias decap
set cdx 20.0; set cdy -9.0
put cd_dev $cdx $cdy
set hw [expr {$ncd * 4.29 / 2}]
capfet $cdx $cdy $ncd 4.29 5.955 {1}
rect m2 [expr {$cdx - $hw + 0.3}] [expr {$cdy + 5.965}] [expr {[col_x pbias] + 0.2}] [expr {$cdy + 6.325}]
v2 [col_x pbias] [expr {$cdy + 6.145}]
rect m2 $xl_vdd [expr {$cdy - 0.6}] [expr {$cdx + $hw + 0.7}] [expr {$cdy + 0.6}]
via via2 [expr {$xl_vdd + 0.1}] [expr {$cdy - 0.5}] [expr {$xl_vdd + 1.4}] [expr {$cdy + 0.5}]

# Rails and ports
set xr [expr {$xsw0 + 5 * $psw + 3.2}]
rect m3 [expr {[col_x pbias] - 0.2}] [expr {$r_pb - 0.3}] $xr [expr {$r_pb + 0.3}]
rect m3 $xl_vdd [expr {$r_vdd - 0.3}] $xr [expr {$r_vdd + 0.3}]
rect m3 $xl_vdd [expr {$r_vdd - 0.3}] [expr {$xl_vdd + 1.5}] [expr {$ay - 2.0}]
rect m3 [expr {[col_x pbias] - 0.2}] [expr {$r_vss - 0.3}] $xr [expr {$r_vss + 0.3}]
pin vdd m3 [expr {$xr - 1.0}] [expr {$r_vdd - 0.3}] $xr [expr {$r_vdd + 0.3}] power
pin vss m3 [expr {$xr - 1.0}] [expr {$r_vss - 0.3}] $xr [expr {$r_vss + 0.3}] ground
pin vcore m3 $xl_vc [expr {$ay - 2.0}] [expr {$xl_vc + 1.5}] [expr {$ay - 1.0}] signal
save lna_dac

# =====================================================================================
# lna_buf (ports in out vdd vss nbias pd; pdb unused here)
# =====================================================================================
load lna_buf
set yin 60.5

# Cc: in over fg
set ccx 14.0; set ccy 62.0
put cc_dev $ccx $ccy
rect m3 -4.0 [expr {$yin - 0.6}] -0.5 [expr {$yin + 0.6}]
via via3 -2.0 [expr {$yin - 0.5}] -0.7 [expr {$yin + 0.5}]
rect m4 -2.1 [expr {$yin - 0.6}] [expr {$ccx - 11.0}] [expr {$yin + 0.6}]
# fg tab down to met2
rect m3 4.0 45.6 8.0 [expr {$ccy - 11.0}]
via via2 4.1 45.7 7.9 46.6
rect m2 4.0 45.6 8.0 46.7

# MF follower, end dummies
set mfx 12.0; set mfy 38.0
put mf_dev $mfx $mfy
set mfr [expr {$nfmf * 0.48 / 2 + 0.57}]
fingers $mfx $mfy $nfmf 0.48 [expr {-$nfmf * 0.48 / 2}] 0.145 3.16 3.39 1 0.5 1.5 $mfr 3.0 0
# fg to both gate bars
set fgx1 [expr {$mfx - $mfr - 1.0}]
rect m2 $fgx1 [expr {$mfy - 3.53}] [expr {$fgx1 + 0.6}] 46.7
rect m2 $fgx1 45.6 8.0 46.7
rect m2 $fgx1 [expr {$mfy + 3.17}] [expr {$mfx + 3.0}] [expr {$mfy + 3.53}]
rect m2 $fgx1 [expr {$mfy - 3.53}] [expr {$mfx + 3.0}] [expr {$mfy - 3.17}]

# Rb chain, fg to pdbl
set rbx 31.0; set rby [expr {max(56.0, 4.0 + ($N_SINK - 1) * 2.57 + 13.3)}]
put rb_dev $rbx $rby
lassign [reschain $rbx $rby $NSEG_RB $l_rb 0] rb_first rb_last
lassign $rb_first x1 y1 x2 y2
via via1 [expr {$x1 - 0.005}] [expr {$y1 + 0.2}] [expr {$x2 + 0.005}] [expr {$y2 - 0.2}]
rect m2 8.0 45.6 [expr {$x2 + 0.005}] 46.7
rect m2 [expr {$x1 - 0.005}] 45.6 [expr {$x2 + 0.005}] [expr {$y2 - 0.15}]
lassign $rb_last x1 y1 x2 y2
via via1 [expr {$x1 - 0.005}] [expr {$y1 + 0.2}] [expr {$x2 + 0.005}] [expr {$y2 - 0.2}]
set rb_end [list [expr {$x1 - 0.005}] [expr {$y1 + 0.15}] [expr {$y1 + 0.65}]]

# Sink ladder, shared rings
set skx 45.0; set sky0 4.0; set skp 2.57
set skR [expr {$skx + 2.75}]
for {set k 0} {$k < $N_SINK} {incr k} {
    set y [expr {$sky0 + $k * $skp}]
    put s_nd $skx $y
    rtie s_nd $skx $y -1
    stub s_nd $skx $y 1 $skR
    if {$k > 0} { padjoin s_nd [expr {$y - $skp}] s_nd $y $skx }
}
set sktop [expr {$sky0 + ($N_SINK - 1) * $skp}]
rect m1 {*}[padbox s_nd $skx $sktop 1]
vline $skR $sky0 [expr {$sktop + 2.6}]
# nbias into the chain
lassign [padbox s_nd $skx $sky0 -1] x1 y1 x2 y2
rect m1 [expr {$skx - 0.3}] [expr {$sky0 - 2.4}] [expr {$skx + 0.3}] $y2
via via1 [expr {$skx - 0.13}] [expr {$sky0 - 2.4}] [expr {$skx + 0.13}] [expr {$sky0 - 2.14}]
# Ladder to vss
rtap s_nd $skx $sky0 -1 [expr {$sky0 - 0.7}] [expr {$skx - 3.2}]

# XCN: nbias filter
set cnx 20.0; set cny 8.0
put cn_dev $cnx $cny
capfet $cnx $cny $N_CN 10.29 5.16 {1}
set hw [expr {$N_CN * 10.29 / 2}]
# Gate bar to chain input
rect m2 [expr {$cnx - $hw + 0.3}] [expr {$cny + 5.17}] [expr {$skx + 0.18}] [expr {$cny + 5.53}]
rect m2 [expr {$skx - 0.18}] [expr {$sky0 - 2.45}] [expr {$skx + 0.18}] [expr {$cny + 5.53}]

# MH: hold nfet
set mhx 52.0; set mhy 20.0
put s_h $mhx $mhy
stub s_h $mhx $mhy -1 $skR
rtie s_h $mhx $mhy 1
padpin pd s_h $mhx $mhy 2.4 -5.5
# pd up to the delay
set ypd [padvia s_h $mhx $mhy 1 1.73]

# Ordered wake row
set yw 78.5; set wvs [expr {$yw - 2.7}]; set wvd [expr {$yw + 5.0}]; set ypl [expr {$yw + 6.5}]
set xvs 59.5; set xvd 61.0
# Row rails, vss and vdd
rect m3 29.0 [expr {$wvs - 0.3}] [expr {$xvs + 0.3}] [expr {$wvs + 0.3}]
rect m3 29.0 [expr {$wvd - 0.3}] [expr {$xvd + 0.3}] [expr {$wvd + 0.3}]
# XFH: fg hold to vss, w 4
set fhx 28.5
put s_fh $fhx $yw
stub s_fh $fhx $yw -1 26.6; v2 26.6 $yw
rect m3 25.4 [expr {$ccy + 10.8}] 26.9 [expr {$yw + 0.3}]
stub s_fh $fhx $yw 1 30.0; rtie s_fh $fhx $yw 1
vline 30.0 $wvs $yw; v2 30.0 $wvs
vline $fhx [padvia s_fh $fhx $yw 1 2.93] $ypl
rect m1 {*}[padbox s_fh $fhx $yw -1 0.07]
# XI2, XI1 inverters to rails
set xi2 33.5; set xi1 38.5
foreach xc [list $xi2 $xi1] {
    invpair $xc $yw [expr {$xc - 1.55}] [expr {$xc - 2.15}] [expr {$xc + 1.55}]
    vline [expr {$xc - 1.55}] $wvs $yw; v2 [expr {$xc - 1.55}] $wvs
    vline [expr {$xc - 2.15}] [expr {$yw + 2.8}] $wvd; v2 [expr {$xc - 2.15}] $wvd
}
# Free pads grown (met1 area)
rect m1 {*}[padbox s_n $xi2 $yw -1 0.07]
rect m1 {*}[padbox s_p2 $xi1 [expr {$yw + 2.8}] 1 0.07]
# pdl: XI1 out, XI2 in
vline [expr {$xi1 + 1.55}] $yw $ypl
padvia s_p2 $xi2 [expr {$yw + 2.8}] 1 [expr {$ypl - $yw - 2.8 + 0.13}]
rect m2 [expr {$fhx - 0.18}] [expr {$ypl - 0.18}] [expr {$xi1 + 1.73}] [expr {$ypl + 0.18}]
# pdbl: XI2 out to Rb
lassign $rb_end x1 y1 y2
rect m2 $x1 $y1 [expr {$xi2 + 1.73}] $y2
vline [expr {$xi2 + 1.55}] $y1 [expr {$yw + 2.8}]
# Delay: XDN under XDU1
set xd $mhx; set xnw [expr {$xd - 8.7}]; set xdv [expr {$xd - 7.5}]
put s_h $xd $yw
set ydu [expr {$yw + 3.0}]; set xdr [expr {$xd + $L_PU / 2 + 0.65}]
put pd_pu $xd $ydu
rtie pd_pu $xd $ydu -1
padjoin s_h $yw pd_pu $ydu $xd
vline $xd $ypd [padvia s_h $xd $yw -1 1.73]
stub s_h $xd $yw -1 $xnw
stub s_h $xd $yw 1 [expr {$xd + 1.5}]; rtie s_h $xd $yw 1
vline [expr {$xd + 1.5}] $wvs $yw; v2 [expr {$xd + 1.5}] $wvs
stub pd_pu $xd [expr {$yw + 3.0}] -1 $xdv
vline $xdv [expr {$yw + 3.0}] $wvd; v2 $xdv $wvd
# XDU1 drain to nw
set ynw [expr {$yw + 6.0}]
stub pd_pu $xd $ydu 1 $xdr
vline $xdr $ydu $ynw
rect m2 [expr {$xnw - 0.18}] [expr {$ynw - 0.18}] [expr {$xdr + 0.18}] [expr {$ynw + 0.18}]
set yin1 [padvia s_n $xi1 $yw -1 1.33]
rect m2 [expr {$xi1 - 0.18}] [expr {$yin1 - 0.18}] [expr {$xnw + 0.18}] [expr {$yin1 + 0.18}]
# XCW: nw gate capacitor
set ycw [expr {$yw + 13.5}]
put cw_dev $xd $ycw
capfet $xd $ycw 1 10.29 5.16 {-1}
rect m2 [expr {$xnw - 0.18}] [expr {$ycw - 5.48}] [expr {$xd - 4.8}] [expr {$ycw - 5.22}]
vline $xnw $yin1 [expr {$ycw - 5.35}]
rect m2 [expr {$xd + 5.8}] [expr {$ycw - 0.6}] [expr {$xvs + 0.18}] [expr {$ycw + 0.6}]
# Risers from bottom rails
vline $xvs -3.25 [expr {$ycw + 0.47}]; v2 $xvs -3.25; v2 $xvs $wvs
vline $xvd -1.0 $wvd; v2 $xvd -1.0; v2 $xvd $wvd

# out to the sink
rect m2 [expr {$mfx + 3.0}] [expr {$mfy + 0.5}] [expr {$skR + 0.18}] [expr {$mfy + 1.5}]

# vss trunk and rails
rect m3 -6.0 -4.0 -4.5 45.0
rect m3 -6.0 -4.0 [expr {$xvs + 0.3}] -2.5
rect m2 -6.0 [expr {$cny - 0.6}] [expr {$cnx - $hw}] [expr {$cny + 0.6}]
via via2 -5.9 [expr {$cny - 0.5}] -4.6 [expr {$cny + 0.5}]
set x [expr {$mfx - $mfr}]
rect m1 -6.0 [expr {$mfy - 3.0}] [expr {$x + 0.115}] [expr {$mfy - 2.0}]
via12 -5.9 [expr {$mfy - 2.9}] -4.6 [expr {$mfy - 2.1}]
set x [expr {$rbx - (($NSEG_RB + 2) * 0.83 / 2 + 0.325)}]
rect m1 -6.0 49.5 [expr {$x + 0.115}] 50.5
rect m3 -6.0 44.0 -4.5 51.0
via12 -5.9 49.6 -4.6 50.4
rect m2 -6.0 [expr {$sky0 - 0.88}] [expr {$skx - 3.0}] [expr {$sky0 - 0.52}]
via via2 -5.9 [expr {$sky0 - 0.84}] -4.6 [expr {$sky0 - 0.56}]
stub s_h $mhx $mhy 1 [expr {$mhx + 2.0}]
vline [expr {$mhx + 2.0}] -3.25 $mhy
v2 [expr {$mhx + 2.0}] -3.25
pin vss m3 54.5 -4.0 56.0 -2.5 ground
# vdd: follower drain to rail
rect m2 [expr {$mfx + $mfr}] [expr {$mfy - 1.5}] 21.0 [expr {$mfy - 0.5}]
via via2 19.6 [expr {$mfy - 1.4}] 20.9 [expr {$mfy - 0.6}]
rect m3 19.5 -1.5 21.0 [expr {$mfy - 0.5}]
rect m3 15.0 -1.5 [expr {$xvd + 0.3}] -0.5
pin vdd m3 54.5 -1.5 56.0 -0.5 power

# Ports
pin in m3 -4.0 [expr {$yin - 0.6}] -3.0 [expr {$yin + 0.6}] signal
set yo1 [expr {$sktop + 1.6}]; set yo2 [expr {$sktop + 2.6}]
via via2 [expr {$skR - 0.14}] [expr {$yo1 + 0.05}] [expr {$skR + 0.14}] [expr {$yo2 - 0.05}]
rect m3 [expr {$skR - 0.2}] $yo1 62.0 $yo2
pin out m3 61.0 $yo1 62.0 $yo2 signal
rect m2 [expr {$skx - 0.18}] -5.5 [expr {$skx + 0.18}] [expr {$sky0 - 2.09}]
pin nbias m2 [expr {$skx - 0.18}] -5.5 [expr {$skx + 0.18}] -5.0 signal
save lna_buf

# =====================================================================================
# lna_pd (ports pdin pdpin pd pdb vdd vss)
# =====================================================================================
load lna_pd
# vss and vdd rails
set r_lo -2.7; set r_hi 7.8
rect m3 0.0 [expr {$r_lo - 0.3}] 40.0 [expr {$r_lo + 0.3}]
rect m3 0.0 [expr {$r_hi - 0.3}] 40.0 [expr {$r_hi + 0.3}]

# Pull-up, gate on vss
set pux 12.0; set puy 2.0
put pd_pu1 $pux $puy
rtie pd_pu1 $pux $puy 1
set xe [expr {$pux + $L_PDU / 2 + 0.65}]
stub pd_pu1 $pux $puy 1 $xe
vline $xe $puy $r_hi; v2 $xe $r_hi
stub pd_pu1 $pux $puy -1 1.2
vline 1.2 -4.5 $puy
pin pdpin m2 1.02 -4.5 1.38 -4.0 signal
set yg [padvia pd_pu1 $pux $puy 1 1.6]
vline $pux $r_lo $yg; v2 $pux $r_lo
# Input resistor under the pull-up
set hres [expr {$L_RI / 2 + 1.0}]   ;# the heads' centres from the middle
set xres [expr {3.0 + $hres}]; set yres -1.2
put pd_ri $xres $yres 90
via via1 2.87 [expr {$yres - 0.13}] 3.13 [expr {$yres + 0.13}]
vline 3.0 -4.5 $yres
pin pdin m2 2.82 -4.5 3.18 -4.0 signal
set xri [expr {$xres + $hres}]
via via1 [expr {$xri - 0.13}] [expr {$yres - 0.13}] [expr {$xri + 0.13}] [expr {$yres + 0.13}]
via via1 [expr {$pux - 0.13}] [expr {$yres - 0.87}] [expr {$pux + 0.13}] [expr {$yres - 0.61}]

# Two inverters: pdb, then pd
proc inverter {xc y0 in_x in_y out_name} {
    global r_lo r_hi
    set y1 [expr {$y0 + 4.2}]
    put pd_n $xc $y0; put pd_p $xc $y1
    set xg [expr {$xc - 2.3}]
    # Gate pads, riser at left
    rect m1 [expr {$xc + 0.095}] [expr {$y0 + 1.16}] [expr {$xc + 0.385}] [expr {$y1 - 1.205}]
    rect m1 [expr {$xc - 1.495}] [expr {$y1 - 1.6}] [expr {$xc + 0.955}] [expr {$y1 - 1.205}]
    rect m1 [expr {$xg - 0.15}] [expr {$y1 + 1.205}] [expr {$xc + 1.495}] [expr {$y1 + 1.6}]
    rect m1 [expr {$xg - 0.15}] [expr {$y0 - 1.39}] [expr {$xc - 0.095}] [expr {$y0 - 1.16}]
    rect m1 [expr {$xg - 0.15}] [expr {$y0 - 1.39}] [expr {$xg + 0.15}] [expr {$y1 + 1.6}]
    rect m1 [expr {$xg - 0.15}] [expr {$y1 - 1.6}] [expr {$xc - 1.495}] [expr {$y1 - 1.205}]
    via via1 [expr {$xg - 0.13}] [expr {$in_y - 0.13}] [expr {$xg + 0.13}] [expr {$in_y + 0.13}]
    rect m2 [expr {min($in_x, $xg) - 0.18}] [expr {$in_y - 0.18}] [expr {max($in_x, $xg) + 0.18}] [expr {$in_y + 0.18}]
    # nfet: sources vss, drain out
    foreach x [list [expr {$xc - 0.48}] [expr {$xc + 0.48}]] {
        via via1 [expr {$x - 0.13}] [expr {$y0 - 0.75}] [expr {$x + 0.13}] [expr {$y0 - 0.35}]
    }
    rect li [expr {$xc - 1.135}] [expr {$y0 - 0.085}] [expr {$xc - 0.48}] [expr {$y0 + 0.085}]
    via via1 [expr {$xc - 0.13}] [expr {$y0 + 0.35}] [expr {$xc + 0.13}] [expr {$y0 + 0.75}]
    rect m2 [expr {$xc - 0.61}] [expr {$y0 - 0.8}] [expr {$xc + 0.61}] [expr {$y0 - 0.3}]
    via via2 [expr {$xc - 0.5}] [expr {$y0 - 0.76}] [expr {$xc + 0.5}] [expr {$y0 - 0.34}]
    rect m3 [expr {$xc - 0.6}] [expr {$r_lo}] [expr {$xc + 0.6}] [expr {$y0 - 0.3}]
    # pfet: sources vdd, drains out
    for {set j 0} {$j <= 6} {incr j} {
        set x [expr {$xc - 1.62 + 0.54 * $j}]
        if {$j % 2 == 0} {
            via via1 [expr {$x - 0.13}] [expr {$y1 + 0.35}] [expr {$x + 0.13}] [expr {$y1 + 0.75}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$y1 - 0.75}] [expr {$x + 0.13}] [expr {$y1 - 0.35}]
        }
    }
    rect li [expr {$xc - 2.275}] [expr {$y1 - 0.085}] [expr {$xc - 1.62}] [expr {$y1 + 0.085}]
    rect m2 [expr {$xc - 1.75}] [expr {$y1 + 0.3}] [expr {$xc + 1.75}] [expr {$y1 + 0.8}]
    via via2 [expr {$xc - 0.5}] [expr {$y1 + 0.34}] [expr {$xc + 0.5}] [expr {$y1 + 0.76}]
    rect m3 [expr {$xc - 0.6}] [expr {$y1 + 0.3}] [expr {$xc + 0.6}] [expr {$r_hi}]
    # Output riser at right
    set xo [expr {$xc + 2.5}]
    rect m2 [expr {$xc - 0.18}] [expr {$y0 + 0.3}] [expr {$xo + 0.18}] [expr {$y0 + 0.8}]
    rect m2 [expr {$xc - 1.21}] [expr {$y1 - 0.8}] [expr {$xo + 0.18}] [expr {$y1 - 0.3}]
    rect m2 [expr {$xo - 0.18}] [expr {$r_lo - 1.8}] [expr {$xo + 0.18}] [expr {$r_hi + 1.5}]
    pin $out_name m2 [expr {$xo - 0.18}] [expr {$r_hi + 1.0}] [expr {$xo + 0.18}] [expr {$r_hi + 1.5}] signal
    return $xo
}
set xo [inverter 29.0 0.0 $xri $yres pdb]
inverter 36.0 0.0 $xo 1.8 pd
pin vss m3 0.0 [expr {$r_lo - 0.3}] 1.0 [expr {$r_lo + 0.3}] ground
pin vdd m3 0.0 [expr {$r_hi - 0.3}] 1.0 [expr {$r_hi + 0.3}] power
save lna_pd

# =====================================================================================
# lna_core (ports rfin rfout vdd vss ibias t0 t1 t2 t3 pd pdpin)
# =====================================================================================
load lna_core
# Block origins
set dx 8.0; set dy 24.0
set ayo 70.0
set bx [expr {$amp_w + 8.0}]; set by [expr {$ayo + $m1y + 2.5 - $yin}]
set px [expr {$bx + 5.0}]; set py 30.0
put lna_amp 0.0 $ayo
put lna_dac $dx $dy
put lna_pd $px $py
put lna_buf $bx $by
set xd [expr {$dx + $xr}]
set vsx [expr {$xd + 1.8}]; set vdx [expr {$vsx + 3.5}]; set nbx [expr {$vdx + 5.0}]
set rail_top [expr {$ayo + 3.5}]
# out (amp) to in (buffer)
rect m3 [expr {$amp_w - 1.0}] [expr {$ayo + $m1y + 1.9}] [expr {$bx - 3.5}] [expr {$ayo + $m1y + 3.1}]
# vss trunk and rails
rect m3 [expr {$xd - 0.2}] [expr {$dy + $r_vss - 0.3}] [expr {$vsx + 2.0}] [expr {$dy + $r_vss + 0.3}]
rect m3 $vsx [expr {$dy + $r_vss - 0.3}] [expr {$vsx + 2.0}] $rail_top
rect m3 $vsx [expr {$py + $r_lo - 0.3}] [expr {$px + 0.5}] [expr {$py + $r_lo + 0.3}]
rect m3 [expr {$vsx + 2.0}] [expr {$by - 4.0}] [expr {$bx - 5.5}] [expr {$by - 2.5}]
# vdd trunk and rails
rect m3 [expr {$xd - 0.2}] [expr {$dy + $r_vdd - 0.3}] [expr {$xd + 1.3}] [expr {$dy + $r_vdd + 0.3}]
via via3 [expr {$xd + 0.3}] [expr {$dy + $r_vdd - 0.3}] [expr {$xd + 1.2}] [expr {$dy + $r_vdd + 0.3}]
rect m4 [expr {$xd + 0.2}] [expr {$dy + $r_vdd - 0.3}] [expr {$vdx + 2.0}] [expr {$dy + $r_vdd + 0.3}]
rect m4 $vdx [expr {$dy + $r_vdd - 0.3}] [expr {$vdx + 2.0}] $rail_top
via via3 [expr {$px + 0.5}] [expr {$py + $r_hi - 0.3}] [expr {$px + 1.5}] [expr {$py + $r_hi + 0.3}]
rect m4 $vdx [expr {$py + $r_hi - 0.3}] [expr {$px + 1.6}] [expr {$py + $r_hi + 0.3}]
via via3 [expr {$bx + 15.5}] [expr {$by - 1.4}] [expr {$bx + 16.5}] [expr {$by - 0.6}]
rect m4 $vdx [expr {$by - 1.5}] [expr {$bx + 16.6}] [expr {$by - 0.5}]
# vcore: DAC to amp
set xv [expr {$dx + $xl_vc}]
rect m3 $xv [expr {$dy + $ytop}] [expr {$xv + 1.5}] [expr {$ayo - 1.5}]
rect m3 $xv [expr {$ayo - 3.0}] [expr {$vcx2 + 0.1}] [expr {$ayo - 1.5}]
via via2 [expr {$vcx1 + 0.1}] [expr {$ayo - 2.8}] [expr {$vcx2 - 0.1}] [expr {$ayo - 1.7}]
rect m2 $vcx1 [expr {$ayo - 3.0}] $vcx2 [expr {$ayo + 6.0}]
# nbias: DAC to buffer
set xn [expr {$dx + $xsw0 + 5 * $psw + 2.75}]; set yn [expr {$dy + $yj0 + 3.2}]
set ynb [expr {$by - 7.0}]
rect m2 [expr {$xn - 0.18}] [expr {$yn - 0.18}] [expr {$nbx + 0.6}] [expr {$yn + 0.18}]
rect m2 [expr {$nbx + 0.1}] [expr {$yn - 0.18}] [expr {$nbx + 0.5}] [expr {$py + $r_lo + 2.7}]
via via2 [expr {$nbx + 0.16}] [expr {$py + $r_lo + 2.3}] [expr {$nbx + 0.44}] [expr {$py + $r_lo + 2.58}]
rect m3 $nbx [expr {$py + $r_lo + 2.2}] [expr {$nbx + 0.6}] [expr {$ynb + 0.6}]
rect m3 $nbx $ynb [expr {$bx + $skx + 0.3}] [expr {$ynb + 0.6}]
via via2 [expr {$bx + $skx - 0.14}] [expr {$ynb + 0.16}] [expr {$bx + $skx + 0.14}] [expr {$ynb + 0.44}]
rect m2 [expr {$bx + $skx - 0.18}] [expr {$ynb + 0.1}] [expr {$bx + $skx + 0.18}] [expr {$by - 5.4}]
# pdb to DAC, shielded (R37)
set xp1 [expr {$px + 31.5}]; set xp2 [expr {$px + 38.5}]
set xq1 [expr {$dx + $xsw0 + 4 * $psw}]; set xq2 [expr {$dx + $xsw0 + 5 * $psw}]
set yb1 4.6; set yb2 5.2
rect m2 [expr {$xp1 - 0.18}] $yb1 [expr {$xp1 + 0.18}] [expr {$py + $r_lo - 1.7}]
via via2 [expr {$xp1 - 0.14}] [expr {$yb1 + 0.16}] [expr {$xp1 + 0.14}] [expr {$yb2 - 0.16}]
rect m3 [expr {$xq1 - 0.2}] $yb1 [expr {$xp1 + 0.2}] $yb2
via via2 [expr {$xq1 - 0.14}] [expr {$yb1 + 0.16}] [expr {$xq1 + 0.14}] [expr {$yb2 - 0.16}]
rect m2 [expr {$xq1 - 0.18}] $yb1 [expr {$xq1 + 0.18}] [expr {$dy + $ybot + 0.1}]
# pd: to DAC and hold
rect m2 [expr {$xp2 - 0.18}] 1.2 [expr {$xp2 + 0.18}] [expr {$py + $r_lo - 1.7}]
via via2 [expr {$xp2 - 0.14}] 1.36 [expr {$xp2 + 0.14}] 1.64
rect m3 [expr {$xq2 - 0.2}] 1.2 [expr {$xp2 + 0.2}] 1.8
via via2 [expr {$xq2 - 0.14}] 1.36 [expr {$xq2 + 0.14}] 1.64
rect m2 [expr {$xq2 - 0.18}] 1.2 [expr {$xq2 + 0.18}] [expr {$dy + $ybot + 0.1}]
# Shield between pd and pdb
set xsh [expr {$px + $pux}]
rect m3 [expr {$xq2 - 0.2}] 2.8 [expr {$xp1 + 0.2}] 3.4
v2 $xsh 3.1
rect m2 [expr {$xsh - 0.18}] 2.8 [expr {$xsh + 0.18}] [expr {$py + $r_lo}]
v2 $xsh [expr {$py + $r_lo}]
set yh [expr {$py + $r_hi + 11.0}]
rect m2 [expr {$xp2 - 0.18}] [expr {$py + $r_hi + 1.4}] [expr {$xp2 + 0.18}] [expr {$yh + 0.3}]
rect m2 [expr {$xp2 - 0.18}] [expr {$yh - 0.3}] [expr {$bx + $mhx + 0.18}] [expr {$yh + 0.3}]
rect m2 [expr {$bx + $mhx - 0.18}] [expr {$yh - 0.3}] [expr {$bx + $mhx + 0.18}] [expr {$by - 5.4}]
# ports
for {set b 0} {$b < 4} {incr b} {
    set x [expr {$dx + $xsw0 + $b * $psw}]
    rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$dy + $ybot + 0.1}]
    pin t$b m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 signal
}
set x [expr {$dx + $xsw0 + 4 * $psw - 2.75}]
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$dy + $ybot + 0.1}]
pin ibias m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 signal
# pdpin and pd to edge
set x [expr {$px + 1.2}]
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$py - 4.4}]
pin pdpin m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 signal
set x [expr {$px + 3.0}]
rect m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] [expr {$py - 4.4}]
pin pd m2 [expr {$x - 0.18}] 0.0 [expr {$x + 0.18}] 0.5 signal
set y [expr {$ayo + $cd_top + 15.6}]
pin rfin m4 1.0 $y 3.0 [expr {$y + 1.7}] signal
set xe [expr {$bx + 62.0}]
rect m3 [expr {$xe - 3.0}] [expr {$by + $yo1}] $xe [expr {$by + $yo2}]
pin rfout m3 [expr {$xe - 1.0}] [expr {$by + $yo1}] $xe [expr {$by + $yo2}] signal
# Labels on boxes of their own: port use takes one label a box.
rect m3 0.0 [expr {$ayo + 0.5}] 2.0 [expr {$ayo + 3.5}]
rect m4 0.0 [expr {$ayo + 0.5}] 2.0 [expr {$ayo + 3.5}]
pin vss m3 0.0 [expr {$ayo + 0.5}] 2.0 [expr {$ayo + 1.8}] ground
pin vdd m4 0.0 [expr {$ayo + 2.2}] 2.0 [expr {$ayo + 3.5}] power
save lna_core
gds write lna_core.gds
lef write lna_core.lef

} err]} {
    puts stderr "lna_core.tcl: $err"
    exit 1
}
puts "lna_core.tcl: wrote lna_core.gds and lna_core.lef"
quit -noprompt
