* logic: lna_ctrl's self-checking bench around the Verilog-A model (finding R25). d_cosim runs the
* RTL (rtl/lna_ctrl.sv, through the wrapper benches/logic/lna_ctrl_cosim.sv) in Icarus; its trim
* outputs drive, through bridges at the supply level, the trim inputs t0..t3 of the model lna_model
* (model/lna.va). The host's writes come from benches/logic/vectors.txt through pin drivers of
* 1 kohm and 1 ns edges; the clock is 50 MHz with 1 ns edges through the same 1 kohm. At each
* checkpoint, 2 ns before a rising edge, the deck reads the code back from the model's current in
* Vdd, code = (I - i_buf)/i_unit - n_fixed, and the locked pin; it counts a failure wherever the
* code is not that of the code last legally written (within half a unit) or locked is wrong.
* Run by benches/logic.sh in its run folder, which holds the compiled lna_ctrl_cosim.vvp and
* vectors.txt (d_cosim and d_source open them from the current folder); the model's .osdi is
* loaded by the configuration's [spice] osdi through signoff's start-up file.
* The RTL has no corner: the supply is the nominal 1.8 V, the temperature ngspice's default.
.param vdd = 1.8
* The readback's constants, set here so that the decoding does not follow the model's fitted
* defaults: 8 fixed header units of 21.5 uA and the buffer's 0.15 mA (the .control block's iunit,
* nfixed and ibuf hold the same values).
.param i_unit = 21.5u
.param n_fixed = 8
.param i_buf = 0.15m

Vdd vdd 0 dc {vdd}

* ---- the host's pins: d_source rows -> 1 ns edges at the supply level -> 1 kohm -> pin load ----
.model host d_source(input_file="vectors.txt")
Ahost [rst_nh weh lockh d3h d2h d1h d0h] host
.model drv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Adrv [rst_nh weh lockh d3h d2h d1h d0h] [rst_nd wed lockd d3d d2d d1d d0d] drv
Vclk clkd 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
Rclk clkd clk 1k
Rrst rst_nd rst_n 1k
Rwe wed we 1k
Rlock lockd lock 1k
Rd3 d3d d3 1k
Rd2 d2d d2 1k
Rd1 d1d d1 1k
Rd0 d0d d0 1k
* each pin's load: a few gate inputs and the wire to them, about 10 fF
Cclk clk 0 10f
Crst rst_n 0 10f
Cwe we 0 10f
Clock lock 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f

* ---- the register in Icarus: one input vector, one output vector, most significant bit first ----
* A single threshold at half the supply, so no input is ever unknown on an edge.
.model rcv adc_bridge(in_low={vdd/2} in_high={vdd/2})
Arcv [clk rst_n we lock d3 d2 d1 d0] [clkq rst_nq weq lockq d3q d2q d1q d0q] rcv
.model ctrl d_cosim(sim_args=["lna_ctrl_cosim.vvp"] delay=10p
+ simulation="ivlng")
Actrl [clkq rst_nq weq lockq d3q d2q d1q d0q] [lockedq trim3q trim2q trim1q trim0q] ctrl
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Aout [lockedq trim3q trim2q trim1q trim0q] [locked t3 t2 t1 t0] out

* ---- the model: RFIN on the 50 ohm source (no signal), RFOUT on the next stage's 0.3 pF ----
Rsrc rfin 0 50
Cl rfout 0 0.3p
Nlna rfin rfout vdd 0 t0 t1 t2 t3 lnamod
.model lnamod lna_model (i_unit={i_unit} n_fixed={n_fixed} i_buf={i_buf})

.control
set num_threads=1
tran 0.1n 400n
* Checkpoints (ns) and what each expects: the code last legally written, and locked (0 or 1); one
* for each row of vectors.txt, in its order.
compose tcp values 28n 48n 68n 88n 108n 128n 148n 168n 188n 208n 228n 248n 268n 288n 328n 348n 368n 388n
compose ecode values 8 8 8 3 12 15 0 0 5 5 5 5 8 8 8 10 10 10
compose elock values 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1
let iunit = 21.5e-6
let nfixed = 8
let ibuf = 0.15e-3
let vhalf = 0.5*v(vdd)[0]
let failures = 0
let checked = 0
let k = 0
let n = length(tcp)
while k lt n
  let tk = tcp[k]
  let ek = ecode[k]
  let lk = elock[k]
* a failed measure would keep the last value: start each from values that fail
  let ivdd = 1
  let vlk = -1
  meas tran ivdd find i(vdd) at=$&tk
  meas tran vlk find v(locked) at=$&tk
  let code = (-ivdd - ibuf)/iunit - nfixed
  let lgot = vlk gt vhalf
  let bad = (abs(code - ek) gt 0.5) + (lgot ne lk) + (vlk lt 0)
  if bad gt 0
    let failures = failures + 1
    echo checkpoint $&tk: code $&code locked $&vlk V, expected $&ek and $&lk: FAIL
  else
    echo checkpoint $&tk: code $&code locked $&vlk V, expected $&ek and $&lk
  end
  let checked = checked + 1
  let k = k + 1
end
echo checkpoints = $&checked
echo failures = $&failures
.endc
.end
