* logic: lna_ctrl's self-checking bench around the Verilog-A model (finding R25). d_cosim runs the
* RTL (rtl/lna_ctrl.sv, through the wrapper benches/logic/lna_ctrl_cosim.sv) in Icarus; its trim
* outputs drive, through bridges at the supply level, the trim inputs t0..t3 of the model lna_model
* (model/lna.va). The host's writes and its PD pin come from benches/logic/vectors.txt through pin
* drivers of 1 kohm and 1 ns edges; the clock is 50 MHz with 1 ns edges through the same 1 kohm.
* The register's rules: pdc = pd | ~rst_n (the core's power-down), and trim follows the written
* code only while pdc is high, so a code written while the amplifier runs reaches trim (and the
* model's current) at the next power-down. At each checkpoint, 18 ns after its row of vectors.txt
* (8 ns after the rising edge that takes the row), the deck reads the code back from the model's
* current in Vdd, code = (I - i_buf)/i_unit - n_fixed, and the locked and pdc pins; it counts a
* failure wherever the code is not the code applied (within a quarter unit: an unknown trim output
* sits at half the supply, half a unit on each bit, and reads 7.5): the code last legally written
* as of the last time pdc was high; or locked or pdc is wrong.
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
Ahost [rst_nh weh lockh pdh d3h d2h d1h d0h] host
.model drv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Adrv [rst_nh weh lockh pdh d3h d2h d1h d0h] [rst_nd wed lockd pdd d3d d2d d1d d0d] drv
Vclk clkd 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
Rclk clkd clk 1k
Rrst rst_nd rst_n 1k
Rwe wed we 1k
Rlock lockd lock 1k
Rpd pdd pd 1k
Rd3 d3d d3 1k
Rd2 d2d d2 1k
Rd1 d1d d1 1k
Rd0 d0d d0 1k
* each pin's load: a few gate inputs and the wire to them, about 10 fF
Cclk clk 0 10f
Crst rst_n 0 10f
Cwe we 0 10f
Clock lock 0 10f
Cpd pd 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f

* ---- the register in Icarus: one input vector, one output vector, most significant bit first ----
* A single threshold at half the supply, so no input is ever unknown on an edge.
.model rcv adc_bridge(in_low={vdd/2} in_high={vdd/2})
Arcv [clk rst_n we lock pd d3 d2 d1 d0] [clkq rst_nq weq lockq pdq d3q d2q d1q d0q] rcv
.model ctrl d_cosim(sim_args=["lna_ctrl_cosim.vvp"] delay=10p
+ simulation="ivlng")
Actrl [clkq rst_nq weq lockq pdq d3q d2q d1q d0q] [lockedq pdcq trim3q trim2q trim1q trim0q]
+ ctrl
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Aout [lockedq pdcq trim3q trim2q trim1q trim0q] [locked pdc t3 t2 t1 t0] out
* pdc's load: the core's power-down input, about 10 fF
Cpdc pdc 0 10f

* ---- the model: RFIN on the 50 ohm source (no signal), RFOUT on the next stage's 0.3 pF ----
Rsrc rfin 0 50
Cl rfout 0 0.3p
Nlna rfin rfout vdd 0 t0 t1 t2 t3 lnamod
.model lnamod lna_model (i_unit={i_unit} n_fixed={n_fixed} i_buf={i_buf})

.control
set num_threads=1
tran 0.1n 420n
* Checkpoints (ns), 18 ns after each row of vectors.txt, in its order, and what each expects: the
* code applied (the code last legally written as of the last time pdc was high), locked and pdc
* (0 or 1).
compose tcp values 18n 38n 58n 78n 98n 118n 138n 158n 178n 198n 218n 238n 258n 278n 298n 318n 338n 358n 378n 398n 418n
compose ecode values 8 8 8 8 8 12 15 0 0 0 5 5 5 5 5 8 8 8 10 10 10
compose elock values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 1 1 1
compose epdc values 1 1 0 0 0 1 1 1 0 0 1 1 0 1 0 1 1 0 1 1 0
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
  let pk = epdc[k]
* a failed measure would keep the last value: start each from values that fail
  let ivdd = 1
  let vlk = -1
  let vpc = -1
  meas tran ivdd find i(vdd) at=$&tk
  meas tran vlk find v(locked) at=$&tk
  meas tran vpc find v(pdc) at=$&tk
  let code = (-ivdd - ibuf)/iunit - nfixed
  let lgot = vlk gt vhalf
  let pgot = vpc gt vhalf
  let bad = (abs(code - ek) gt 0.25) + (lgot ne lk) + (vlk lt 0) + (pgot ne pk) + (vpc lt 0)
  if bad gt 0
    let failures = failures + 1
    echo checkpoint $&tk: code $&code locked $&vlk V pdc $&vpc V, expected code $&ek locked $&lk pdc $&pk: FAIL
  else
    echo checkpoint $&tk: code $&code locked $&vlk V pdc $&vpc V, expected code $&ek locked $&lk pdc $&pk
  end
  let checked = checked + 1
  let k = k + 1
end
echo checkpoints = $&checked
echo failures = $&failures
.endc
.end
