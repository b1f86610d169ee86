# brume-lna

brume-lna is a SKY130 hard-macro low-noise amplifier for the 401 to 406 MHz MedRadio band
(implantable and body-worn telemetry receivers). It is a current-reuse resistive-feedback amplifier:
a pfet_01v8 stacked on an nfet_01v8, both gates driven by the input, self-biased through a poly
feedback resistor, matched to 50 ohm by an L-section made of an off-chip series inductor and an
on-chip shunt MIM capacitor, with no source inductor. A 4-bit bias trim (a PMOS-mirror DAC feeding
the amplifier's header) is set once in production by a bisection on the sign of Re(Gamma) at
403 MHz; an AC-coupled NMOS follower drives the next stage (0.3 pF); a PD pin powers it all down.

This is the first cut: every analog block is transistors on the kit, and the whole circuit works at
the typical corner. The layout, the Verilog-A model, the production trim procedure, the trim
register and its flow are not built yet (see `signoff/pending`).

## Block diagram

```
 module input                                       lna_core
 50 ohm -- Lext 45.6 nH (Q 30) -- bondwire -- RFIN --+-- Cdc 40 pF --+-- g1 --- M1 nfet 320/0.2 ---- out -- Cc --[lna_buf]-- RFOUT -- 0.3 pF
 source                                  pad 0.25 pF |               |-- Cp 2 pF       RF 4.9 k out->g1   |  NMOS follower, sink
                                                                     '-- Cg2 -- g2 --- M2 pfet 320/0.5 -- out   from nbias, RFOUT hold
                                                                            Rg2 110 k to VSS        vcore (10 pF MOS decap)
 IBIAS (10 uA sink) ---[lna_dac: Iref diode, header 8 fixed + 1, 2, 4, 8 units of 21.5 uA]--> vcore;  nbias
 PD (weak pull-up) -----[lna_pd]-- pd, pdb to every switch
 T0..T3 ----------------[lna_dac] gate switches
```

| file | block |
|---|---|
| `cells/lna_amp.spice` | the amplifier: M1, M2, RF, Cg2, Rg2, Cp, Cdc, vcore decap |
| `cells/lna_dac.spice` | the trim DAC and header, Iref diode, nbias |
| `cells/lna_buf.spice` | the output buffer: Cc, Rb to pdb, follower, 15-unit sink, hold |
| `cells/lna_pd.spice` | the power-down driver with its pull-up |
| `cells/lna_core.spice` | the core: the four above (ports `rfin rfout vdd vss ibias t0 t1 t2 t3 pd`) |
| `benches/` | one plain ngspice deck per bench; `benches/lib/` holds the board, package and reference parts, the die's surroundings and the trim search |
| `brume_lna/` | the measurements the project writes (wrdata reader, K and |Delta| through scikit-rf, two-tone IIP3, NF, the datasheet's plots) |

## Results (first cut, schematic)

Every figure below is a schematic simulation of lna_core with junction areas and estimated wire
loads, after the bench's own trim search, from `signoff run signoff/brume_lna.toml` (five corners;
20 fixed-seed mismatch samples at tt) unless the row says otherwise. The plots come from `make run`
(`signoff sim signoff/brume_lna.toml ac` and `noise`, `--corner tt`, schematic).

| row | limit | tt | worst of five corners | status |
|---|---|---|---|---|
| S11, 401 to 406 MHz | <= -10 dB | -30.7 dB | -11.1 dB (ff_hot) | met |
| gain at 403 MHz | >= 16 dB | 25.7 dB | 22.2 dB (ff_hot) | met |
| noise figure at 403 MHz | <= 4 dB | 2.94 dB | 4.73 dB (ff_hot) | missed at ff_hot (pending) |
| IIP3 | >= -25 dBm | -19.9 dBm | -21.5 dBm (ss_cold) | met |
| supply current | <= 0.65 mA (tt) | 0.531 mA | (tt only) | met |
| power-down current | <= 0.5 uA | 0.0004 uA | 0.0027 uA (ff_hot) | met |
| Rollett K, 1 MHz to 5 GHz | > 1 | 20.9 | 19.9 (ss_cold) | met |
| \|Delta\|, 1 MHz to 5 GHz | < 1 | 0.806 | 0.825 (ss_hot) | met |
| whole circuit, gain after ramp and trim | >= 16 dB | 25.6 dB | 22.1 dB (ff_hot) | met (function_tt, function) |
| start-up from a 1 us ramp | <= 5 us | 0.52 us | 1.07 us (ss_cold) | met |
| gain, 20 mismatch samples at tt | >= 16 dB | 25.62 to 25.81 dB | | met; sigma 0.047 dB |
| S11, 20 mismatch samples at tt | <= -10 dB | -31.3 to -28.8 dB | | met |
| noise figure, stretch | <= 2.5 dB (tt) | 2.94 dB | | missed (stretch) |
| IIP3, stretch | >= -20 dBm (tt) | -19.9 dBm | | met (stretch) |

Trim codes found by the benches' search: tt 9, ss_cold 15, ss_hot 15 (out of range: Re(Gamma) is
still negative at code 15), ff_cold 1, ff_hot 1. The model, the logic and the flow rows have no
bench yet and stand in `signoff/pending`.

![Gain and S11 at tt](docs/img/gain_s11.png)
![Noise figure at tt](docs/img/nf.png)

## Port contract and trim

- Supply 1.71 to 1.89 V, -20 to 85 C. IBIAS: the host's PTAT sink, 10 uA at 27 C and
  proportional to absolute temperature (8.4 uA at -20 C, 11.9 uA at 85 C); every bias in the
  macro scales with it, so power follows temperature (0.93 mW at tt, 1.16 mW at ff_hot: schematic,
  `signoff sim signoff/brume_lna.toml supply --corner C --samples 0`).
  PD high or floating: power-down (a weak internal pull-up); CLK, WE and D static in power-down.
  After PD is released (or the supply comes up) RFOUT settles within 1.7 us (schematic, whole
  bench, ss_hot the slowest).
- RFIN needs the off-chip series inductor (54 nH, Q 30 or better) between the 50 ohm source and
  the pad; RFOUT drives up to 0.3 pF at about VDD - 0.8 V.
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

The project needs the sign-off command `signoff` (on the machine's PATH), ngspice, and the SKY130
kit under `PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; this
first cut ends `SIGNOFF OPEN`, with what is open listed in `signoff/pending`.

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest
make test
```

`make test` runs the tests, then `signoff run` on each configuration in `signoff/`, then prints
`signoff/pending`; `make run` runs the typical corner's benches through `signoff sim`, prints the
results table and writes the plots. CI (`.ci/run`) installs the Python packages and calls
`make test`; on a fresh clone on 8 cores it took 46 s of wall time (88 tests, then `signoff run`:
six benches at five corners, 20 mismatch samples of `ac`, and the planted fault), ending
`SIGNOFF OPEN`.

Two records too long for CI are make targets, each rebuilt from scratch in one command on whatever
the project holds (schematic, or extracted once lna_core has its layout key), at most two ngspice
runs at once: `make mc` (200 fixed-seed mismatch samples of `ac` and `noise` at tt, written to
`docs/mc.md`) and `make crossings` (`ac`, `noise`, `supply` and `whole` at the crossings of the
specification's ranges and at Lext 0.95x and 1.05x, written to `docs/crossings.md`). Both records
name the command that made them; a failed run or a missed row is written into the record and makes
the target fail.

## Documents

- `docs/review.md`: the review table, one row for each finding R1 to R10 of the design review.
- `docs/design-notes.md`: each design failure met, with its cause and fix.
- `docs/mc.md`, `docs/crossings.md`: the Monte Carlo and crossings records (generated by `make mc`
  and `make crossings` through `brume_lna/records.py`).
- `doc/design_review.rst`: the cases of the second review of the plan, and where each stands.
