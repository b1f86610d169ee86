# ------------------------------------------------------------------
# lna_ctrl_pins.tcl - trim register pin places for the macro top
# ------------------------------------------------------------------
# lna_ctrl's pins, fixed for the macro top: read by the stock flow at floorplan (IO_CONSTRAINTS in
# flow/config.mk) and by layout/brume_lna.tcl, which draws its wires to these places. In um on the
# register's die (0 0 80.04 43.52); each location is the pin's centre. Pins are 1 um deep from
# the die's edge: met2 0.28 wide on the top and bottom edges, met3 0.3 wide on the left, each on a
# routing track (met2 at x = 0.23 + 0.46 k, met3 at y = 0.34 + 0.68 k), so that the flow moves
# none; flow/run.sh fails if it reports a pin moved.

# Top edge, under the core's bottom edge: pd under the core's pdpin, pdc under the core's pd.
place_pin -pin_name pd -layer met2 -location {66.47 43.02} -pin_size {0.28 1.0}
place_pin -pin_name pdc -layer met2 -location {68.31 43.02} -pin_size {0.28 1.0}

# Left edge, towards the core's t0..t3 lines, which run past the register to the macro's bottom.
place_pin -pin_name {trim[0]} -layer met3 -location {0.5 12.58} -pin_size {1.0 0.3}
place_pin -pin_name {trim[1]} -layer met3 -location {0.5 17.34} -pin_size {1.0 0.3}
place_pin -pin_name {trim[2]} -layer met3 -location {0.5 22.10} -pin_size {1.0 0.3}
place_pin -pin_name {trim[3]} -layer met3 -location {0.5 26.86} -pin_size {1.0 0.3}

# Bottom edge, on the macro's bottom boundary: the host's pins, 5.06 um apart.
set k 0
foreach name {clk rst_n we lock d[0] d[1] d[2] d[3] locked} {
    set x [format %.2f [expr {10.35 + 5.06 * $k}]]
    place_pin -pin_name $name -layer met2 -location [list $x 0.5] -pin_size {0.28 1.0}
    incr k
}
