* logic: lna_ctrl's self-checking bench around the Verilog-A model (finding R25)
* ------------------------------------------------------------------
* logic.sp - trim register in Icarus around the model
* ------------------------------------------------------------------
* d_cosim and d_source open their files in the run folder.
.param vdd = 1.8
* Readback constants, not the model's
.param i_unit = 21.5u
.param n_fixed = 8
.param i_buf = 0.15m

Vdd vdd 0 dc {vdd}

* ---- host pins ----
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
* Pin loads, about 10 fF
Cclk clk 0 10f
Crst rst_n 0 10f
Cwe we 0 10f
Clock lock 0 10f
Cpd pd 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f

* ---- register in Icarus ----
* One threshold, so no input is ever unknown on an edge.
.model rcv adc_bridge(in_low={vdd/2} in_high={vdd/2})
Arcv [clk rst_n we lock pd d3 d2 d1 d0] [clkq rst_nq weq lockq pdq d3q d2q d1q d0q] rcv
.model ctrl d_cosim(sim_args=["lna_ctrl_cosim.vvp"] delay=10p
+ simulation="ivlng")
Actrl [clkq rst_nq weq lockq pdq d3q d2q d1q d0q] [lockedq pdcq trim3q trim2q trim1q trim0q]
+ ctrl
.model out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Aout [lockedq pdcq trim3q trim2q trim1q trim0q] [locked pdc t3 t2 t1 t0] out
* pdc's load, about 10 fF
Cpdc pdc 0 10f

* ---- the model ----
Rsrc rfin 0 50
Cl rfout 0 0.3p
Nlna rfin rfout vdd 0 t0 t1 t2 t3 lnamod
.model lnamod lna_model (i_unit={i_unit} n_fixed={n_fixed} i_buf={i_buf})

.control
set num_threads=1
tran 0.1n 420n
* Checkpoints and expected values
compose tcp values 18n 38n 58n 78n 98n 118n 138n 158n 178n 198n 218n 238n 258n 278n 298n 318n 338n 358n 378n 398n 418n
compose ecode values 8 8 8 8 8 12 15 0 0 0 5 5 5 5 5 8 8 8 10 10 10
compose elock values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 1 1 1
compose epdc values 1 1 0 0 0 1 1 1 0 0 1 1 0 1 0 1 1 0 1 1 0
* Decoding constants
let iunit = 21.5e-6
let nfixed = 8
let ibuf = 0.15e-3
let vhalf = 0.5*v(vdd)[0]
* Read each checkpoint
let failures = 0
let checked = 0
let k = 0
let n = length(tcp)
while k lt n
  let tk = tcp[k]
  let ek = ecode[k]
  let lk = elock[k]
  let pk = epdc[k]
* A failed meas keeps its old value: start from failing ones.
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
* Totals
echo checkpoints = $&checked
echo failures = $&failures
.endc
.end
