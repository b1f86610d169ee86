# brume-lna

brume-lna is a SKY130 hard-macro low-noise amplifier for the 401 to 406 MHz MedRadio band
(implantable and body-worn telemetry receivers). It is a current-reuse resistive-feedback amplifier:
a pfet_01v8 stacked on an nfet_01v8, both gates driven by the input, self-biased through a poly
feedback resistor, matched to 50 ohm by an L-section made of an off-chip series inductor and an
on-chip shunt MIM capacitor, with no source inductor. A 4-bit bias trim (a PMOS-mirror DAC feeding
the amplifier's header) is set once in production by a bisection on the sign of Re(Gamma) at
403 MHz; an AC-coupled NMOS follower drives the next stage (0.3 pF); a PD pin powers it all down.

The core is drawn (one Magic Tcl script from the kit's device generators) and every row of the
specification is judged on its extraction at five corners. The Verilog-A model, the production
trim procedure, the trim register and its flow are not built yet (see `signoff/pending`).

## Block diagram

```
 module input                                       lna_core
 50 ohm -- Lext 54 nH (Q 30) -- bondwire -- RFIN --+-- Cdc 40 pF --+-- g1 --- M1 nfet 320/0.2 ---- out -- Cc --[lna_buf]-- RFOUT -- 0.3 pF
 source                                pad 0.25 pF |               |-- Cp 9 x 98 fF   RF 17.7 k out->g1  |  NMOS follower, sink
                                                                   |-- clamp 4 n + 4 p MOS units       |  18 units from nbias,
                                                                   '-- Cg2 -- g2 --- M2 pfet 320/0.5 -- out  RFOUT hold, ordered wake
                                                                          Rg2 118 k to VSS        vcore (12 x 100 um2 MOS decap)
 IBIAS (PTAT sink, 10 uA at 27 C) --[lna_dac: Iref diode, header 8 fixed + 1, 2, 4, 8 units of 21.5 uA]--> vcore;  nbias
 PD (weak pull-up) -----[lna_pd]-- pd, pdb to every switch
 T0..T3 ----------------[lna_dac] gate switches
```

| file | block |
|---|---|
| `cells/lna_amp.spice` | the amplifier: M1, M2, RF, Cg2, Rg2, Cp, the g1 clamp, Cdc, vcore decap |
| `cells/lna_dac.spice` | the trim DAC and header, Iref diode, nbias |
| `cells/lna_buf.spice` | the output buffer: Cc, Rb to pdbl, follower, 18-unit sink, hold, ordered wake |
| `cells/lna_pd.spice` | the power-down driver with its pull-up |
| `cells/lna_core.spice` | the core: the four above (ports `rfin rfout vdd vss ibias t0 t1 t2 t3 pd`) |
| `layout/lna_core.tcl` | the core's layout: one Magic script, the kit's device generators by hand coordinates |
| `benches/` | one plain ngspice deck per bench; `benches/lib/` holds the board, package and reference parts, the die's surroundings and the trim search |
| `brume_lna/` | the measurements the project writes (wrdata reader, K and \|Delta\| through scikit-rf, two-tone IIP3, NF, the datasheet's plots, the Monte Carlo and crossing records) |

## Results (extracted core)

Every figure below is a simulation of the extracted lna_core (the drawn core, `make gds`, through
lna_core's layout key) after the bench's own trim search, from `signoff sim
signoff/brume_lna.toml BENCH --corner C --samples 0` for each bench and corner; the mismatch rows
from `signoff sim signoff/brume_lna.toml ac --corner tt --samples 20`. The same benches at the
same corners run in `signoff run signoff/brume_lna.toml`, which CI calls.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| trim code found | | 7 | 7 | 7 | 6 | 6 | |
| S11, 401 to 406 MHz | <= -10 dB | -31.8 | -19.6 | -20.1 | -21.2 | -22.9 | met |
| gain at 403 MHz (dB) | >= 16 dB | 24.55 | 24.28 | 24.44 | 24.22 | 24.28 | met |
| noise figure at 403 MHz (dB) | <= 4 dB | 2.35 | 2.16 | 2.76 | 2.12 | 2.74 | met |
| IIP3 (dBm) | >= -25 dBm | -17.8 | -19.6 | -17.6 | -18.5 | -16.5 | met |
| supply current (mA) | <= 0.65 mA at tt | 0.518 | 0.419 | 0.611 | 0.423 | 0.615 | met |
| power (mW) | <= 1.2 mW at tt (project row) | 0.93 | 0.72 | 1.04 | 0.80 | 1.16 | met |
| power-down current (uA) | <= 0.5 uA | 0.0012 | 0.0013 | 0.0022 | 0.0015 | 0.0035 | met |
| Rollett K, 1 MHz to 5 GHz | >= 1 | 23.9 | 22.4 | 23.7 | 24.9 | 25.6 | met |
| \|Delta\|, 1 MHz to 5 GHz | <= 1 | 0.787 | 0.804 | 0.783 | 0.791 | 0.768 | met |
| whole circuit, tone gain after ramp and trim (dB) | >= 16 dB | 24.19 | 23.89 | 24.07 | 23.90 | 23.96 | met |
| start-up from a 1 us ramp (us) | <= 5 us | 1.10 | 1.40 | 1.64 | 0.75 | 0.88 | met |
| largest voltage across a thin-oxide device (V) | <= 1.95 V (project row) | 1.81 | 1.72 | 1.73 | 1.90 | 1.91 | met |
| noise figure, stretch | <= 2.5 dB at tt | 2.35 | | | | | met (stretch) |
| IIP3, stretch | >= -20 dBm at tt | -17.8 | | | | | met (stretch) |

Mismatch at tt, 20 samples: gain 24.35 to 24.62 dB (sigma 0.080 dB), S11 -32.8 to -30.0 dB,
codes 5 to 8; met. The code found at 27 C lies 0, 1, 0, 2 and 1 codes from the code of least
\|S11\| at each corner's own temperature and supply (ff_cold misses the review's "within one":
pending, trim_best_code). The core itself: `signoff run signoff/lna_core.toml` passes DRC and
LVS with core_gain 24.28 dB or more on the extraction (SIGNOFF PASS).

![Gain and S11 at tt, extracted](docs/img/gain_s11.png)
![Noise figure at tt, extracted](docs/img/nf.png)

### Layout

222.00 x 278.15 um (0.0617 mm²): Cdc (11 stacked MIM pairs) at the top, Cp as 9 counted units,
M1 and M2 fingered with dummies, RF, Rg2 and Rb with dummy segments, the header DAC as a 5 x 5
common-centroid array with dummies, every device in a guard ring. `make layout` writes the GDS and
LEF under build/layout and redraws the picture (the layout itself, no simulation).

![Drawn core, from make layout](docs/img/layout.png)

### Monte Carlo and crossings

- `make mc` (docs/mc.md; extracted): 200 fixed-seed mismatch samples of `ac` and `noise` at tt:
  trim codes 5 to 10 (mean 6.78), gain 24.25 to 24.62 dB (sigma 0.077 dB), S11 -29.2 dB worst,
  NF 2.31 to 2.45 dB.
- `make crossings` (docs/crossings.md; extracted): `ac`, `noise`, `supply` and `whole` at ss with
  low R and C at 1.71 V and -20 C, ff with high R and C at 1.71 V and 85 C, ff at 1.71 V and
  85 C, and Lext at 0.95x and 1.05x at tt, ss_hot and ff_hot: every binding row met at every
  case; S11 -16.6 dB, NF 3.05 dB and tone gain 23.1 dB at worst (ss_hot, Lext 1.05x).

## Port contract and trim

- Supply 1.71 to 1.89 V, -20 to 85 C. IBIAS: the host's PTAT sink, 10 uA at 27 C and
  proportional to absolute temperature (8.4 uA at -20 C, 11.9 uA at 85 C); every bias in the
  macro scales with it, so power follows temperature (0.93 mW at tt, 1.16 mW at ff_hot: extracted,
  `signoff sim signoff/brume_lna.toml supply --corner C --samples 0`).
  PD high or floating: power-down (a weak internal pull-up); CLK, WE and D static in power-down.
  After PD is released (or the supply comes up) RFOUT and the supply current settle within
  1.8 us (extracted, whole bench, ss_hot the slowest).
- RFIN needs the off-chip series inductor (54 nH, Q 30 or better) between the 50 ohm source and
  the pad (the trim keeps S11 under -16 dB over the inductor's +-5%, docs/crossings.md); RFOUT
  drives up to 0.3 pF at about VDD - 0.8 V.
- Trim: set once at production test (27 C, 1.8 V) by bisection, MSB first from code 0, on the sign
  of the decision statistic D = (Re S11 + Im S11)/sqrt(2) at 403 MHz, S11 measured at the module
  input (the source side of the inductor, the fixture de-embedded to it): set the next bit, keep it
  while D < 0. D is Re(Gamma) at a plane 22.5 degrees of lossless 50 ohm line ahead of the module
  input, computed from the module input's S11 with no line and no port extension set anywhere;
  S11 itself is the same on both sides of that line. The host stores the code found in its own
  non-volatile memory and writes it, with lock set, after every reset and every supply loss,
  before the receiver is used: the trim register resets to code 8 and keeps nothing across a
  reset (the register is not built yet).

## Set-up and test

The project needs the sign-off command `signoff` (on the machine's PATH; the project's sign-off,
whose checks it does not repeat), ngspice, Magic (the layout script), and the SKY130 kit under
`PDK_ROOT`; KLayout's Python (`PYTHON_EXE`) draws the layout picture. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off: `signoff/lna_core.toml` (the drawn core: DRC, LVS,
core_gain) ends SIGNOFF PASS; `signoff/brume_lna.toml` ends `SIGNOFF OPEN`, with what is open
listed in `signoff/pending` (the model, the logic and its flow, the trim procedure, the datasheet,
and the two rows described there).

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest
make test
```

`make test` runs the tests, builds the layout from `layout/lna_core.tcl` (`make gds`), then runs
`signoff run` on each configuration in `signoff/` (the drawn core's, then the product's: six
benches on the extraction at five corners, 20 mismatch samples of `ac`, and the planted faults),
then prints `signoff/pending`. `make run` runs the typical corner's benches through `signoff sim`,
prints the results table and writes the plots; `make layout` builds the layout and redraws its
picture. CI (`.ci/run`) installs the Python packages and calls `make test`; on a fresh clone of the
commit that added the layout fault's build, on an 8-core machine, it took 247 s of wall time (144
tests, the layout, then `signoff run` on both configurations: brume_lna SIGNOFF OPEN with only its
pending rows open, lna_core SIGNOFF PASS). CI's own machine has 2 cores; its time there was not
measured here.

Two records too long for CI are make targets, each rebuilt from scratch in one command, at most
SIM_JOBS ngspice runs at once (2 unless set): `make mc` (200 fixed-seed mismatch samples of `ac` and
`noise` at tt, written to `docs/mc.md`) and `make crossings` (`ac`, `noise`, `supply` and `whole`
at the crossings of the specification's ranges and at Lext 0.95x and 1.05x, written to
`docs/crossings.md`). Both records name the command that made them; a failed run or a missed row
is written into the record and makes the target fail. The records in docs/ were made on the
extracted core with SIM_JOBS 4 (mc) and 3 (crossings).

## Documents

- `docs/review.md`: the review table, one row for each finding R1 to R25 of the design review.
- `docs/design-notes.md`: each design failure met, with its cause and fix.
- `docs/mc.md`, `docs/crossings.md`: the Monte Carlo and crossings records (generated by `make mc`
  and `make crossings` through `brume_lna/records.py`).
- `doc/design_review.rst`: the cases of the second review of the plan, and where each stands.
