# brume-lna: design notes

Each design failure met while building the circuit, with its cause and its fix (or why it is still
open). Figures are schematic simulations; each names the run that gave it. `signoff sim` below is
short for `signoff sim signoff/brume_lna.toml BENCH --corner CORNER --samples 0`. Three kinds of run
were made by hand and are not kept in the project: the noise bench's deck rerun from its run folder
with a noise summary (`noise ... 1`, `print all`), a one-resistor `.noise` deck, and a sizing deck of
the amplifier alone (an ideal header current, an ideal Cp, the real lna_buf) that swept the header
current; figures from them say so.

## 1. Noise figure read 0.4 dB high: the source resistor was at 43.85 C
- Seen: `signoff sim ... noise --corner tt` read NF 4.27 dB where the noise summary of the same
  deck put the source resistor at 41% of the output noise, i.e. 3.9 dB.
- Cause: in ngspice 45 a resistor's instance `temp=16.85` gave the noise 4kTR of 43.85 C at circuit
  temperatures of -20, 27 and 85 C (the one-resistor deck): the instance value is taken
  as an offset from 27 C. The source was 27 K too hot, so the measured NF was low by
  10 log10(317/290) on the source's share, and the reported one, which assumes 290 K, high.
- Fix: `Rsrc ... temp={16.85-27}` in `benches/lib/die.spice`, which gave 16.85 C at all three
  temperatures; NF then read 4.12 dB at tt for the first amplifier (below).

## 2. First amplifier: NF 4.12 dB at tt, over the 4 dB row
- Seen: M1 160 um / 0.15 um, M2 160 um / 0.5 um, RF 2.5 kohm (l = 10 um): `signoff sim ... noise
  --corner tt` 4.12 dB. Noise summary of that deck, relative to the source: M1 0.65, M2 0.32, RF 0.23, follower 0.12, the follower's
  sink units 0.10, the nbias reference 0.09, Lext 0.07.
- Cause: RF's own term RF(1 + gm Rs')^2 / [Rs' (gm RF - 1)^2] and the transistors' term both fall
  as RF rises; 2.5 kohm was the gain-first choice. The buffer's noise is referred through only
  about 21 dB of EMF-to-RFOUT gain, so its sink and reference noise were not small.
- Fix: RF 4.9 kohm (l = 20 um), M1 and M2 320 um wide (more gm per current), nbias filtered by
  3 pF of MOS gate in `lna_buf` (pole near 10 MHz), sink units w 1 / l 3 um in strong inversion
  (one third of the sink's gm), follower 96 um. NF at tt: 2.94 dB (`signoff sim ... noise --corner tt`).

## 3. The trim barely moved the match above mid-code (finding R3 met in simulation)
- Seen (sizing deck, tt): with M1 at L = 0.15 um, Re(Z) at the pad rose only from 46.6 to 48.2 ohm
  between 0.36 and 0.52 mA of header current (codes 8 and 15); with RF at 4.9 kohm (l = 20 um) the search's
  Re(Gamma) was not even monotonic (`signoff sim ... match --corner tt`: -0.001 at code 8, -0.013
  at code 15).
- Cause: the gate capacitance at g1 rose with the current (2.85 to 2.97 pF) as fast as Rin fell
  (289 to 247 ohm); with Q near 2, Re = Rin/(1 + Q^2) then stays flat. At L = 0.15 um, ro1
  (2.8 kohm) is below RF, so Zo and with it Rin follow the current only weakly
  (d ln Rin / d ln I about -0.43 instead of -a).
- Fix: M1 at L = 0.2 um (0.25 um reached further but cost about 0.3 dB of NF in the sizing deck;
  a single 320 um nfet at 0.36 mA and 27 C, its drain noise over 4kT gm, gives gamma 1.25 at
  0.15 um and 1.67 at 0.25 um in the kit's model, by hand). At tt Re(Gamma) now runs -0.17 (code 0),
  -0.01 (code 8), +0.05 (code 15): monotonic, with the crossing near code 9 (`signoff sim ... match`).

## 4. The working of Rin: the simple formula is 50% off, and the complex one is not yet right
- Seen: simulated Rin at g1 is 300 ohm at tt where (RF + ro)/(1 + gm ro) gives 202 ohm.
- Cause: the output pole (finding R4): at 403 MHz Zo is set by the output capacitance, not ro.
- Open: the `match` bench's complex-Zo working, with Zo taken from the simulated core gain, is
  still about 200% off (row working_rin, a stretch row). At tt the core gain is Av = -4.3 + j9.5
  (the output pole lags it by 66 degrees), so RF/(1 - Av) gives only 1.08 mS of the 3.31 mS of
  input conductance at g1; the rest, 2.2 mS, is the Miller current of Cgd (about 93 fF for M1 and
  M2 together) through the imaginary part of Av. The working needs (RF || 1/jwCgd) with Cgd from
  a terminal measurement, as the plan's formula has it.

## 5. At ff_hot the trim starves the amplifier: NF 4.73 dB (open)
- Seen: `noise` at ff_hot trims to code 1 and reads 4.73 dB; forced to code 4, 6 and 8 it reads
  4.13, 3.85 and 3.64 dB (`signoff sim ... noise --corner ff_hot --at force_code=N`).
- Cause: at the fast corners the MIM capacitance is low (-11%), RF low (-15%) and gm high, and all
  three raise the real part at the pad; the search answers by lowering the current. Hot, the
  transistors' noise is up (gamma 1.63 at 85 C against 1.25 at 27 C for M1), so the low current
  costs more there than at ff_cold (3.17 dB at code 1).
- Centring tt at code 11 instead of 9 (Cp 22.7 um) moved ff_hot only to code 3 (4.33 dB) and took
  idd at tt to 0.574 mA, so the centre stays at code 9 as the plan asks. The row is pending.

## 6. Trim search in ngspice control: vectors do not cross plots
- Seen: the first search lost its code after the first `ac` (`&trial: no such variable`).
- Cause: a `let` vector lives in the plot that was current; each analysis makes a new plot.
- Fix: the search keeps its state in control variables (`set code = ...`).
