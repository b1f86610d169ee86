brume-lna: review table
=======================

One row for each finding R1 to R42 of the design review (its six tables: the plan; the first cut;
the plan for the corners, the layout, the model and the logic; the extracted macro; the plan for the
drawn macro and the receiver mixer; the drawn macro), for each of the three cases of the second
review of the plan (C1 to C3) and for the one finding in the documents since (D1), with its
severity, the fix or the reason for none and where it stands, the test or run that covers it, and
what that test or run showed.

Severity
--------

- **high**: a binding row of the specification missed, or a device overstressed, in normal use
  (any corner, a supported board, the port contract's sequences, production trim).
- **medium**: a row at risk (met with little margin, or only by the host's care), a device at risk
  outside normal use (an edge at a pin), or a figure misread (a bench, a label, a working or a
  tool that reports something other than it says).
- **low**: documentation, tooling or the order of the work; no figure moves.

Labels and runs
---------------

Every figure carries its label: **schematic** (the hand-written SPICE), **extracted** (the drawn
core lna_core extracted by signoff from the GDS of ``layout/lna_core.tcl``), **extracted + cells**
(the extracted core beside the register as the kit cells' schematic netlists, on the macro top;
signoff labels these rows schematic, finding R28) or **model** (the Verilog-A model fitted to the
extracted core at that corner). The rows from the CI run on 066450c on, and the sentences added
for it, use the datasheet's labels: **extracted (core)** (the same as extracted above) and
**extracted (macro)** (the same as extracted macro below). Figures at five corners are in the
order tt, ss_cold, ss_hot, ff_cold, ff_hot. The runs:

- **first cut**: ``signoff run signoff/brume_lna.toml`` on the first cut (commit d2bcc5d), before
  the core was drawn; schematic. R1 adds ``signoff sim signoff/brume_lna.toml ac --corner C
  --samples 0 --at force_code=15`` at each corner.
- **bench runs**: ``signoff sim signoff/brume_lna.toml BENCH --corner C --samples 0`` for each
  bench (ac, noise, twotone, supply, whole, match, and later model, trim, logic) at each corner,
  with lna_core's layout key, so on the extraction; ``signoff sim signoff/brume_lna.toml ac
  --corner tt --samples 20``; ``make crossings``; ``make mc``; ``signoff run
  signoff/lna_core.toml``; ``python3 -m pytest -q tests``. These are the runs that the rows R11
  to R25 were written from (commits b69524d to ac0f1ba).
- **the full run on f2eb499**: ``signoff run signoff/brume_lna.toml`` on commit f2eb499, SIGNOFF PASS (then
  the README's results table and the datasheet).
- **the full run on 3726b0e**: ``signoff run signoff/brume_lna.toml`` on commit 3726b0e, the macro
  drawn whole with the fixes of R26 to R31, SIGNOFF OPEN (the row vterm missed at every corner and
  pending), with ``signoff run signoff/brume_macro.toml`` and ``signoff run
  signoff/lna_core.toml`` on the same commit, both SIGNOFF PASS (then the README's results table
  and the datasheet; its figures that no later run renews stay there, so labelled). Its figures
  on the macro are labelled **extracted macro**: the drawn macro extracted by signoff from the
  GDS of ``layout/brume_lna.tcl``, the core and the register's routed kit cells from one layout
  (supply and whole, and the macro bench).
- **the CI run on 066450c**: ``bash .ci/run`` on a fresh clone of commit 066450c (2026-12-24), 8
  cores, an empty HOME, ../shared beside it: exit 0 in 855 s of wall time. Its ``make test`` ran
  the tests (478 passed, 2 listed misses, 1 deselected), ``make gds``, ``make leftest`` (1
  passed), then ``signoff run signoff/brume_lna.toml`` (SIGNOFF OPEN: 21 of 22 spec items, the
  row vterm missed, out of reach and pending; faults 3 of 3 caught), ``signoff run
  signoff/brume_macro.toml`` and ``signoff run signoff/lna_core.toml`` (both SIGNOFF PASS). The
  README's results table and the datasheet, with the fixes of R36 to R42.
- Runs named in the rows R36 to R42 alone: ``bash .ci/run`` on a fresh clone of commit 0baf871
  (2062 s; the drawn macro's review was read and run on it); ``signoff sim
  signoff/brume_lna.toml whole --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on commit
  927b3b6 (extracted (macro)); ``signoff sim signoff/brume_lna.toml clocked --corner tt
  --samples 0`` on commit 7ada73f (extracted (macro)); ``make run`` timed from a fresh clone of
  commits 0baf871, 3b17538 and edcfd60 (``/usr/bin/time make run`` on edcfd60, whose code equals
  066450c's).

The circuit changes for R26, R30 and R31 (lna_buf's wake delay and lna_pd's pin node, commit
65dbc5d; the register's latch and pdc, commit cba97c5) came after every simulation named above
but the full run on 3726b0e; of the others none has been rerun on them. The changes for R36 to
R42 (commits 0b6a0d8 to 3a5855d) came before the CI run on 066450c, which covers them all but
commit ad3f8bd (vterm's out_of_reach as three record files, after it). This table takes in the
former review table of R1 to R25 and the former page of the three cases.

Review table
------------

.. list-table::
   :header-rows: 1
   :widths: 5 21 7 21 20 26

   * - id
     - finding; failing case
     - severity
     - fix, or the reason for none; where it stands
     - test or run
     - what it showed
   * - R1
     - The current-reuse stack does not fit the supply. ss, 1.71 V, -20 C, code 15: Vgs1 + Vsg2
       about 1.8 to 1.9 V; the header goes into triode and the trim loses its current.
     - high
     - M2's gate AC-coupled (Cg2) and returned to VSS (Rg2): vcore = Vsg2, header at least 0.4 V.
       Done in the first cut.
     - ``ac`` prints hdr_vds (VDD - vcore) and m2_vds (vcore - out) at every corner; one run at
       each corner with code 15 forced.
     - First cut, schematic: ss_cold, code 15: header 0.511 V, M2 0.481 V (header >= 0.4 V
       holds). Code 15 elsewhere: tt 0.688 / 0.442 V, ss_hot 0.672 / 0.384 V, ff_cold 0.721 /
       0.487 V, ff_hot 0.884 / 0.383 V.
   * - R2
     - Power-down shorts the follower. Any corner, PD: Rb holds the follower's gate at VDD while
       RFOUT is pulled to VSS, 0.1 to 0.5 mA against 0.5 uA.
     - high
     - Rb returns to pdb (now pdbl, the ordered wake's late copy: design notes, 12); the RFOUT
       hold is driven by pd. Done. Planted fault rb_to_vdd makes the slip in the schematic and
       the layout and remakes the GDS (design notes, 16); the patch follows lna_buf's change of
       commit 65dbc5d, after the runs here.
     - Row ipd at every corner; planted fault rb_to_vdd (Rb returned to VDD); ``signoff run
       signoff/brume_lna.toml --only faults``.
     - First cut, schematic: ipd 0.0004 to 0.0027 uA (worst ff_hot) against 0.5 uA; with the
       fault planted ipd read 304 to 587 uA at every corner, so the row failed: caught. The
       full run on f2eb499, extracted + cells: ipd 0.0021, 0.0029, 0.0036, 0.0023, 0.0052 uA. Faults run,
       extracted: caught, ipd 23.5 to 34.2 uA over the five corners (34.2 uA at ff_cold). Before
       the fault carried the layout's half it patched the schematic alone, and on the extracted
       core it caught nothing (design notes, 16).
   * - R3
     - The bias trim barely moves the match. Every corner: d ln Rin / d ln I = -0.14; the
       module's real part moves about 2 ohm over 16 codes against about 10 ohm of corner spread,
       and the search ends at code 0 or 15 and calls it found.
     - high
     - Weak to moderate inversion, RF/ro 1 to 1.5; M1 at L = 0.2 um (design notes, 3); "out of
       range" when the sign never changes. Done.
     - ``match`` prints Re(Gamma) at codes 0, 8, 15 at every corner; tests/test_trim.py on
       curves that never cross and of reversed slope; the trim bench with Lext at 0.8x and 1.2x.
     - First cut, schematic: tt -0.191 / -0.020 / +0.048; ss_cold -0.285 / -0.078 / +0.009;
       ss_hot -0.367 / -0.159 / -0.062 (never crosses: code 15, trim_end = 1); ff_cold -0.007 /
       +0.105 / +0.142; ff_hot -0.065 / +0.055 / +0.100. Monotonic at every corner. With M1 at
       L = 0.15 um it had been flat above code 8 (design notes, 3). tests/test_trim.py (later, on
       the present procedure): curves that never cross end out of range at code 0 and at 15, and
       reversed slopes are handled. The trim bench (extracted) reported out of range at tt with
       Lext at 0.8x (code 15) and 1.2x (code 0).
   * - R4
     - The match is centred without its parasitics. tt: Cpad 0.25 pF and Lext's ESR take the
       module's real part to about 44 to 47 ohm; the output pole makes Zin about 278 + j107 ohm;
       the search lands at an end code and idd nears 0.65 mA.
     - medium
     - The match solved with Cpad, ESR, Lbw, Cdc and the complex Zo, tt centred at code 7 to 9;
       on the extraction, re-centred by Cp's count (R13). Done.
     - trim_code at tt from ``ac``; row idd; ``match``'s working against simulation.
     - First cut, schematic: tt trims to code 9 (S11 -30.7 dB); idd 0.531 mA at tt against
       0.65 mA. Simulated Rin at g1 302 ohm at tt where (RF + ro)/(1 + gm ro) gives 202 ohm: the
       output pole. The complex-Zo working in ``match`` was then still 200 to 243% off (stretch
       row working_rin; met since, R20). The full run on f2eb499: tt trims to code 7, S11 -31.8 dB
       (extracted), idd 0.516 mA (extracted + cells).
   * - R5
     - A running clock breaks power-down. PD with CLK at 50 MHz: 6 flip-flops x 0.041 pJ x
       50 MHz is about 7 uA against 0.5 uA.
     - high
     - No circuit change: CLK, WE and D static in power-down, a pin condition the datasheet's
       port contract states and the supply bench applies. Done.
     - Row ipd with CLK static; the supply bench on the macro top (the register as kit-cell
       transistors) prints ipd_clocked_ua, PD high with CLK at 50 MHz (not a row).
     - The full run on f2eb499, extracted + cells: ipd with CLK, WE and D static 0.0021, 0.0029, 0.0036,
       0.0023, 0.0052 uA against 0.5 uA. With CLK at 50 MHz: 3.8, 3.8, 4.0, 4.6, 6.0 uA (the
       plan's estimate: about 7 uA for 6 flip-flops; the register has 5), so the pin condition
       stands in the datasheet. The clocked figure comes from a transient with 1 ns clock edges;
       at tt it read 3.67 to 4.18 uA with the maximum step between 0.25 and 2 ns (bench runs,
       ``supply``, extracted + cells). Since commit 7ada73f (R39) the clocked window is a bench
       of its own, ``clocked`` (``make clocked``, no row): 12.794 uA at tt (``signoff sim
       signoff/brume_lna.toml clocked --corner tt --samples 0`` on 7ada73f, extracted (macro)),
       12.0 to 14.1 uA over the five corners in the supply bench of the full run on 3726b0e; the
       CI run on 066450c does not run it. Pins static, the CI run on 066450c, extracted (macro):
       ipd 0.0026, 0.0039, 0.0041, 0.0029, 0.0083 uA.
   * - R6
     - A pull-down on PD conducts in power-down. PD high at ff_hot: an always-on pull-down draws
       2 to 10 uA from the pin's driver, which the bench's separate source hides.
     - high
     - A weak pull-up (a floating pin powers down); the pins' currents count in the supply
       figures. Done; the pull-up is now w 0.42 l 12 (R17), on pdpin, the PD pin's node, apart
       from the core's power-down pd since commit 65dbc5d.
     - ``supply`` counts the PD and trim pins' driver currents with the IP's VDD.
     - First cut, schematic: the pull-up (two pfets 0.42 / 20 um in series) draws nothing with
       the pin high; ipd with the pins' currents counted is 0.0027 uA at ff_hot, and idd at tt
       (0.531 mA) includes the pull-up's current with the pin low. The full run on f2eb499, extracted +
       cells: ipd 0.0052 uA at ff_hot, the worst corner.
   * - R7
     - An S-parameter port loads RFOUT at DC. ac at tt: port 2 is 50 ohm to ground at DC as
       well, pulling the follower to milliamps; K and \|Delta\| describe another circuit; a
       search copy on the measured supply doubles idd.
     - medium
     - Port 2 through a 1 uF bench DC block on die B; the search, S11 and gain on die A, with no
       port on RFOUT. Done.
     - ``ac`` prints the supply current of the ported die B against die A with no port.
     - First cut, schematic: idd_b_ma = idd_a_ma at every corner (0.531 mA at tt): the port
       draws no DC from the follower. The search, S11 and gain use die A, which has no port.
   * - R8
     - Port 1 stood on the wrong side of Lext. On the chip side, port 1 sees about 47 - j119 ohm:
       S11 about -2 dB and a meaningless Re(Gamma).
     - medium
     - Port 1 at the module input, the source side of Lext. Done.
     - S11 and trim_code of ``ac`` with Gamma taken at the module input.
     - First cut, schematic: S11 -30.7 dB at tt, -11.1 dB worst (ff_hot); tt trims to code 9.
       The full run on f2eb499, extracted: S11 -31.8, -19.6, -20.1, -21.2, -22.9 dB; codes 7, 7, 7, 6, 6.
   * - R9
     - The IIP3 budget left out the follower. 45 mV per tone at RFOUT modulates the sink by x =
       0.3: follower IM3 near -22 dBm, the cascade -22 to -23 dBm, 2 to 3 dB of margin.
     - medium
     - The follower in the budget; the buffer's sink 18 units instead of 15 (design notes, 13).
       Done.
     - Row iip3 at every corner; the model's cubic term.
     - First cut, schematic: IIP3 -21.5 dBm (ss_cold, worst) to -17.5 dBm (ff_hot); -19.9 dBm at
       tt. The full run on f2eb499, extracted: -17.8, -19.6, -17.6, -18.5, -16.5 dBm. The model fits its
       cubic term from a block two-tone run: its IIP3 at the trimmed code reads 1.5 to 2.2 dB
       above the transistors' short run at every corner (model; the model records).
   * - R10
     - The NF budget was optimistic. tt: the full feedback-stage expression gives 2.5 to 3.0 dB,
       3.0 to 3.4 dB at ss_hot, not 2.3 dB.
     - medium
     - The full expression; M1 and M2 320 um, RF 17.7 kohm (l 70 um), sink 18 units, Lext 54 nH
       (design notes, 2 and 13); ff_hot's low code mended by R11 and R12 (design notes, 5).
       Done.
     - Row nf at every corner, stretch row at tt.
     - First cut, schematic: 2.94 dB at tt (stretch 2.5 dB missed), 2.27 ss_cold, 3.37 ss_hot,
       3.17 ff_cold, 4.73 dB ff_hot (row missed: the trim ran ff_hot at code 1; design notes, 5).
       The full run on f2eb499, extracted: 2.35, 2.16, 2.76, 2.12, 2.74 dB; stretch row met at tt
       (2.35 dB).
   * - R11
     - The trim's sign test lands on \|Z\| = 50 ohm, not on the best match. First cut: ff_hot
       trimmed to code 1 (S11 -11.05 dB, NF 4.73 dB); ss ran to 15, out of range.
     - high
     - D = (Re S11 + Im S11)/sqrt(2) < 0 at 403 MHz, S11 = v(modin) - 1 at the module input,
       computed in ``.control`` (``benches/lib/trim_search.ctl``; no line, no port extension);
       the same in brume_lna/trim.py. Done.
     - Every bench prints trim_code; ``match`` prints D at all 16 codes (d_code0 to d_code15)
       and d_reversals.
     - Bench runs, extracted: codes 7, 7, 7, 6, 6 (first cut: 9, 15, 15, 1, 1); S11 -31.8,
       -19.6, -20.1, -21.2, -22.9 dB; D monotonic in the code at every corner (d_reversals 0).
   * - R12
     - The trimmed current ignores temperature. With a constant 10 uA the best code at the
       corner's own temperature is about 3 codes above the 27 C code hot and 2 below cold.
     - medium
     - IBIAS a PTAT sink from the host, 10 uA at 27 C (port contract); the benches' reference a
       B-source of ``temper`` (10 uA x T/300.15 K) in ``benches/lib/parts.spice``. Done; "within
       one" missed at ff_cold after three recorded attempts: pending (trim_best_code; design
       notes, 14).
     - The search prints ibias_trim_ua at its ``option temp=27``, ac prints ibias_ua at the
       corner; ``match`` prints best_code (least \|S11\| at the corner's own temperature and
       supply) and code_gap.
     - Bench runs, extracted: ibias_trim_ua 9.93 uA (9.90 ss, 9.97 ff: the mirror's error) at
       27 C whatever the corner, so the source follows the search's temperature; ibias_ua 8.22
       (ss_cold) to 12.03 uA (ff_hot). best_code 7, 8, 7, 8, 7: gap 0, 1, 0, 2, 1. S11 at the
       code found at ff_cold -21.2 dB.
   * - R13
     - No room for the layout's parasitics. With +0.2 pF at g1 and +30 fF at out, tt trimmed to
       code 15 and idd read 0.659 mA against 0.65 mA.
     - high
     - Estimated loads (``Cw*``) in the schematic until the core was drawn; now every bench
       simulates the extraction; Cp re-centred by count (9 units) with Lext 54 nH. Done.
     - trim_code and idd at tt on the extracted core.
     - Bench runs, extracted: 4022 fF of wiring; tt trims to code 7, idd 0.518 mA against
       0.65 mA (``supply``). The first drawing, before re-centring, trimmed to code 15 at
       0.659 mA (design notes, Layout).
   * - R14
     - RFIN reaches thin-oxide gates with no clamp. A fast edge at RFIN reaches g1 at 40/43 and
       g2 at about 87% of that (by hand).
     - medium
     - A secondary clamp at g1, inside Cp's budget: now MOS (4 gate-grounded nfets, 4
       gate-to-VDD pfets, w 2 l 0.5); the kit diodes of the first clamp stalled the extracted
       transients (design notes, 10). The pad's primary protection is the chip's, stated in the
       datasheet. Done.
     - tests/test_clamp.py: the clamp's lines of ``cells/lna_amp.spice`` alone
       (``tests/cases/clamp_cap.sp``); ac and noise with the clamp drawn and extracted; ipd at
       ff_hot.
     - Schematic (tests/test_clamp.py): 9.6 fF at g1 at tt, 8.7 to 10.6 fF over the corners,
       leakage under 1 nA. Bench runs, extracted: every ac and noise figure is with the clamp;
       ipd at ff_hot 0.0035 uA.
   * - R15
     - No run covers the board inductor's tolerance. Lext at 0.95x at ff_hot: the search ended
       at code 0, S11 -8.6 dB.
     - high
     - Lext +-5% in the crossings; the datasheet names the tolerance it supports (54 nH, +-5%).
       Done.
     - ``make crossings``: Lext 0.95x and 1.05x of 54 nH at tt, ss_hot and ff_hot (the
       crossings record).
     - Extracted: codes 9 / 5 (tt), 9 / 4 (ss_hot), 8 / 4 (ff_hot) at 0.95x / 1.05x; S11
       -16.6 dB worst (ss_hot, 1.05x), NF 3.05 dB worst; every binding row met. Made before
       supply and whole moved onto the macro top with the register; not rerun since.
   * - R16
     - Wake overshoots a thin gate. ff_cold, PD released: the follower's gate fg peaked at
       2.15 V (VDD 1.89 V) as out's step coupled through Cc.
     - high
     - An ordered wake: fg held at VSS until about 1 us after the core wakes, Rb returned to
       pdbl (design notes, 12). Done; the bar's reach widened by R26.
     - ``whole`` prints vterm_max_v, the largest gate-to-source, drain or bulk voltage of the
       devices on fg, g1, g2 and out over the whole transient, and the node pair in its log;
       project row vterm at most 1.95 V.
     - Bench runs, extracted (the core alone): 1.81, 1.72, 1.73, 1.90, 1.91 V (first cut 2.23 V at
       ff_cold); at ff the largest is fg to VSS in operation (VDD plus the tone); startup 0.75
       to 1.64 us, wake 0.87 to 1.78 us. The full run on f2eb499, extracted + cells: 1.82, 1.72, 1.73,
       1.90, 1.91 V.
   * - R17
     - A device in a model bin that fails the kit's parameter check. pfet_01v8 w 0.42 l 20 (the
       PD pull-up) stops with "Pclm is not positive" unless ng_nomodcheck is set.
     - medium
     - The pull-up at w 0.42 l 12, a bin that passes. Done.
     - tests/test_pd_modcheck.py runs ``tests/cases/lna_pd_modcheck.sp`` (lna_pd alone) at the
       five corners with a start-up file of its own that leaves ng_nomodcheck out.
     - Schematic: lna_pd, no error or warning at any corner; the pull-up draws 0.46, 0.33, 0.32,
       0.64, 0.60 uA from a pin driven low; an open pin sits at 0.993 VDD or more. With l 20 the
       same deck stops at ss_cold and ss_hot: "Fatal: Pclm = -0.00102272 is not positive." The
       whole core's deck was rerun that way on the schematic before the layout, with no Fatal
       line; not repeated on the extraction. lna_pd and its case deck changed in commit 65dbc5d,
       after these runs. Since commit 927b3b6 (R37) the pull-up is one pfet w 0.42 l 18: 0.61 uA
       from a pin driven low at tt, 0.42 to 0.86 uA over the corners (design notes, 25).
   * - R18
     - The K and \|Delta\| sweep stops short of 5 GHz: ``sp dec 40 1e6 5e9`` ends at 4.73 GHz.
     - medium
     - ac appends a 5 GHz point to the sweep. Done.
     - ac prints sp_stop_ghz.
     - Bench runs, extracted: sp_stop_ghz 5 at every corner; K 23.9, 22.4, 23.7, 24.9, 25.6;
       \|Delta\| 0.787, 0.804, 0.783, 0.791, 0.768.
   * - R19
     - NF rests on an undocumented ngspice behaviour: the source is at 290 K only through the
       instance temp= offset; a change would move NF silently.
     - low
     - The noise bench keeps the source resistor's own contribution, reads its noise temperature
       back and fails unless it is 290 K within 0.5%. Done.
     - ``noise`` prints rsrc_temp_k; pytest cases in tests/test_noise.py (known answers and
       failing files).
     - Bench runs, extracted: rsrc_temp_k 290 at every corner; NF 2.35, 2.16, 2.76, 2.12,
       2.74 dB.
   * - R20
     - The working of Rin is reproduced at no frequency. 1 to 30 MHz: 27 to 31% low (vcore's
       10 pF does not hold M2's source at AC ground); 403 MHz: the output pole and Cgd's Miller
       current give 2.2 of the 3.3 mS at g1.
     - medium
     - The working [(RF \|\| 1/jwCgd) + Zo]/(1 + gm Zo), Zo = ro \|\| 1/(jw Cout), from
       terminal measurements, and the simple form shown where its assumptions hold; the model
       works the same equations. Done.
     - ``match``'s working from terminal runs (RF, Cf, ro and Cout at 250 and 650 MHz, gm from
       DC steps between codes; no device name, so it runs on the extraction), stretch rows
       working_rin and working_lift; the model bench (``model``), fitted at 10 and 250 MHz with
       vcore held, at other codes than the one judged.
     - Bench runs, extracted: working_rin 0.58, 0.26, 0.51, 0.50, 0.71% (met). working_lift,
       in the specification's form Q = w Rin Cp at the gate: 0.14, 1.00 (0.999), 0.75, 0.33,
       0.46 dB (met; the pad's Im/Re form gave 0.07 to 1.46 dB, design notes, 18). Model: Rin
       within 2.4, 3.3, 2.3, 2.7, 2.0% of the transistors' at 403 MHz, its lift within 0.10 to
       0.21 dB, and sqrt(1 + Q^2) worked in the same form from its fitted parameters 0.30, 1.08,
       0.90, 0.15, 0.24 dB off the transistors' lift (not a row); the simple form (RF + ro)/(1 +
       gm ro) holds at 10 MHz with vcore held, within 1.01, 0.97, 1.23, 0.85, 1.01%
       (``signoff sim signoff/brume_lna.toml model --corner C --samples 0``).
   * - R21
     - The reference plane applied by more than one party, or in the wrong direction. A +155 ps
       tester port extension sends every die to 0 or 15; applied twice, ss_hot trims near code 3
       (NF about 4.4 dB, by hand).
     - high
     - One convention: files hold S11 at the module input and name their plane; the procedure
       and the decks compute D themselves; no line, no port extension. Done.
     - The decks compute D in ``.control`` (R11's runs); brume_lna/trim.py computes D from
       tester Touchstone files that must name their plane (``! plane: module input, fixture
       de-embedded``); tests/test_trim.py; the trim bench (a simulated tester at 27 C and 1.8 V
       writing one file a step).
     - test_r21_convention_and_rotated_planes: a synthetic trajectory at 47 degrees trims to
       code 9 with the convention and to 12, 10, 15 (out of range) and 7 with 0, -22.5, +45 and
       -90 degrees of extra rotation; files naming no plane, another plane or a line are refused
       (exit 2, nothing written). The trim bench, extracted: 7, 7, 7, 6, 6, equal to the
       benches' search at every corner.
   * - R22
     - PTAT puts the hot corners near the 1.2 mW headline: every branch scales 1.19x at 85 C;
       ss_hot at code 12 would be 1.22 mW (by hand).
     - medium
     - 1.2 mW is the specification's typical figure; tt centred at code 7 to 9; power printed at
       every corner. Done.
     - ``supply`` prints power_mw = VDD x the current counted in idd_ma; project row power at
       most 1.2 mW at tt.
     - Bench runs, extracted (the core alone): 0.932, 0.716, 1.045, 0.799, 1.162 mW; row met at
       tt (0.93 mW). The full run on f2eb499, extracted + cells: 0.93, 0.71, 1.04, 0.80, 1.16 mW.
   * - R23
     - The corner and layout work is serial: close corners, freeze sizes, draw about 125
       devices, extract, re-centre, redraw.
     - low
     - The work split: bench repairs and corners, the layout script, and the crossing and Monte
       Carlo records, each on its own branch, merged onto the drawn core. Done.
     - The work order's parts.
     - The layout began from the first cut's sizes and took the corner work's changes (RF
       17.7 kohm, sink 18, Cp as a count, the MOS clamp, the ordered wake) by its variables;
       ``make mc`` and ``make crossings`` were rerun on the extraction.
   * - R24
     - The working and the model would pass by construction: gm, Zf and Zo read at 403 MHz make
       the working an identity, and a gain fitted at the judged code gives gain_err_db near 0
       for any circuit.
     - medium
     - Fit where the model is not judged (low frequency with vcore held, other codes, other
       frequencies for Cgd and Cout); predict at 403 MHz at the trimmed code. Done.
     - The model bench fits gm and ro at 10 MHz with vcore held by a bench capacitor at codes 0,
       4, 11 and 15 (less the code found), Cgd, Cout, Cp and Cdc at 250 MHz, the buffer at
       800 MHz, the cubic term from a block two-tone run; tests/test_model.py plants a 20% gm
       error in the tt parameters; planted circuit fault rf_dropped_zero.
     - Model against extracted: gain_err_db 0.29, 0.39, 0.30, 0.28, 0.21 dB (row model_gain,
       met). gm x 0.8: rin_error_pct 21.4%, gain_err_db 1.41 dB, caught. gm x 1.2:
       rin_error_pct 18.3% but gain_err_db 0.54 dB: caught on Rin only, a listed miss (strict
       xfail), since with Lext fixed the match's lift falls as the core's gain rises. Fault
       rf_dropped_zero (RF drawn and netlisted 7 um long for 70 um): row nf fails at every
       corner (4.07 to 5.53 dB); the model bench on the patched copy at tt: fitted RF 16.7 to
       2.17 kohm, code 7 to 0, model gain 24.25 to 18.62 dB, model NF 2.08 to 4.31 dB,
       gain_err_db 0.37 dB (the model follows the circuit).
   * - R25
     - A logic bench "around the model" cannot run in Icarus, which cannot load Verilog-A; an
       all-SystemVerilog bench would meet logic_bench with no model in it.
     - low
     - The self-checking bench is an ngspice deck: d_cosim runs the RTL in Icarus and drives the
       model's trim input; the reset test stays plain Icarus. Done; its checks follow the
       register's new rules (R30, R31) on branch reg.
     - The ``logic`` command bench: ``benches/logic.sp``, d_cosim running ``rtl/lna_ctrl.sv``
       (one input and one output vector) into the model's trim pins through dac_bridges, the
       code read back from the model's supply current at 18 checkpoints (writes of 3, 12, 15, 0,
       5 and 10 with lock, refused writes while locked and in reset, a reset between edges); a
       plain Icarus reset test; planted fault lock_input_for_state.
     - failures 0, unknown_outputs 0 (rows logic_bench and logic_reset, met). The fault (the
       write enable tests the lock input, not the locked state) gives 8 failures: caught.
       tests/test_logic_bench.py: bits read reversed give 15 failures.
   * - R26
     - A floating node between two gate-switched devices. The ordered wake's delay pull-up was
       two pfets in series with their gates on pd; at PD's fall the channel charge left their
       shared node nd1 alone: in the review's extracted whole run nd1 reached -5.9 V, 7.7 V
       across XDU1 at tt, 5.7 V at ss_cold. The vterm row watched 7 pairs on signal nodes and
       never saw it.
     - high
     - The wake's delay on one pull-up pfet, with no node between gate-switched devices
       (``cells/lna_buf.spice`` and ``layout/lna_core.tcl``, commit 65dbc5d on main). The whole
       bench's post ``brume_lna/vterm.py`` takes the largest voltage across any pair of
       terminals of every thin-oxide MOS of the macro over the whole transient. In the full run
       on 3726b0e; the row vterm is missed and pending (design notes, 22).
     - ``whole`` at every corner prints vterm_max_v over every thin-oxide device of the macro,
       the count of devices, and the device and pair of the largest; row vterm at most 1.95 V.
     - Whole, extracted macro, the full run on 3726b0e: vterm_max_v 2.20, 2.19, 2.13, 2.24 and
       2.16 V over 830 devices (the core's 398, the register's 408, 24 with every terminal on a
       rail): missed at every corner. The largest is drain to source of a special_nfet_01v8
       inside a code flip-flop (dfrtp_1, bit 1 at tt and ff_hot, bit 2 elsewhere), 1.8 to 3.3 ns
       after RST_N's fall at 7.0 us. The core's own devices: 1.91, 1.85, 1.81, 2.00 and 1.99 V
       (a gate on lna_pd's output pdi against its source; at ff_hot the PD pull-up's middle
       node against its gate on VSS), no node of the wake delay among the largest. The CI run on
       066450c, extracted (macro), with R37's mend: vterm 2.19, 2.19, 2.13, 2.23 and 2.16 V over
       833 devices, still inside the register's flip-flops (out of reach, R36); the macro's own
       425 devices now hold the bar, vterm_own 1.856, 1.768, 1.764, 1.944 and 1.942 V, the
       largest at ff_hot the wake delay's node nw against VDD at RST_N's rise.
   * - R27
     - The production procedure crashes or misreads on edge inputs. ``report DIR --out FOLDER``
       ended in a traceback with exit 1; a second plane named on the option line was accepted;
       the report was mode 600 whatever the umask; legal Touchstone 1.1 files were refused (no
       final newline, option fields omitted or in another order, non-ASCII comments); CR line
       ends were called truncated, a 4-port file a 2-port, descending frequencies garbled; a
       magnitude above 1 passed.
     - medium
     - brume_lna/trim.py (commit 7e07f67, branch trim, merged on branch docs): a bad output path
       is a bad input (exit 2, nothing written); a plane named in any comment counts, so two
       are refused; the report takes 0666 less the umask; the procedure's own Touchstone 1.1
       reader (UTF-8, LF, CRLF or CR, no final line end needed, option fields in any order and
       case with the defaults GHz S MA R 50); messages name the port count, the line and values
       of a frequency out of order; \|S11\| above 1 + 1e-6 refused. Done on branch trim.
     - tests/test_trim.py, one test for each item (test_r27_1 to test_r27_6), and six more
       spoiled files through the command line (test_refused_file); ``python3 -m pytest -q
       tests/test_trim.py`` on branch docs (commit fb5b17d, the merge of trim).
     - No simulation. 105 passed, 1 listed xfail. The R27 tests, 46 cases, all pass: four bad
       output paths (a folder, a trailing '/', no parent, a parent that is a file) exit 2 with
       no traceback and nothing written; a second plane on the option line, on a data line,
       inside a comment or after a key is refused; the report's mode is 644, 600 and 664 under
       umasks 022, 077 and 002; 11 legal spellings and 7 option lines with omitted fields read
       as the same data; 9 refusals give their reason; descending and repeated frequencies, 2-,
       3- and 4-port data in a .s1p file, and a .s4p name, are named as such; a die with CR
       line ends trims to code 10 as with LF; \|S11\| 1.01 at 404 MHz is refused (exit 2),
       1 + 1e-7 passes. Of the 23 spoiled files, 22 are refused;
       test_refused_file[truncated_mid_line] is the listed miss (strict xfail): a cut inside the
       last number at no line break leaves a legal file with a shorter last number, since no
       final line break is needed.
   * - R28
     - The supply current is judged on a schematic register: whole and supply ran the extracted
       core beside the register's kit cells as schematic netlists, so signoff's values label
       idd, ipd, function, function_tt and startup schematic, where the specification asks for
       idd extracted.
     - medium
     - The macro drawn whole and extracted (R29); brume_lna gets its layout key in
       ``signoff/brume_lna.toml``, so whole and supply simulate the macro's extraction, the
       register's cells included. Done; in the full run on 3726b0e.
     - signoff's values for idd, ipd, function, function_tt and startup in the full run on 3726b0e of
       ``signoff/brume_lna.toml``.
     - The full run on 3726b0e: signoff labels idd, ipd, function, function_tt and startup
       "configured" (the layout key's extraction), no longer schematic. Extracted macro: idd
       0.516 mA at tt (0.416, 0.607, 0.422 and 0.614 mA at the other corners, not rows); ipd
       0.0028, 0.0034, 0.0048, 0.0037 and 0.0088 uA, pins static. The CI run on 066450c labels
       them "configured" too, extracted (macro): idd 0.516 mA at tt (0.417, 0.607, 0.423 and
       0.614 mA elsewhere); ipd 0.0026, 0.0039, 0.0041, 0.0029 and 0.0083 uA.
   * - R29
     - No single hard macro: the core's GDS and the stock flow's GDS of the register were
       separate, nothing joined trim0..trim3 to t0..t3 in layout, and the register's netlist was
       Yosys's at tt, not the flow's routed one; an integrator got no one GDS and LEF with every
       pin.
     - medium
     - ``layout/brume_lna.tcl`` places and joins the core's and the register's routed GDS and
       labels every port of the macro top; the register's netlist from the flow's final
       netlist; ``signoff/brume_macro.toml`` with DRC, LVS and macro_gain on the extraction.
       Done; in the full run on 3726b0e.
     - ``signoff run signoff/brume_macro.toml``: DRC, LVS with the register's cells, macro_gain
       (a 403 MHz tone at the reset code after a reset pulse with PD high) at tt, ss_cold and
       ff_hot.
     - ``signoff run signoff/brume_macro.toml`` in the full run on 3726b0e, SIGNOFF PASS: DRC no
       violation; LVS 556 devices and 19 ports matched; the LEF's 19 pins and size checked;
       cells/lna_ctrl.spice equal to the netlist rebuilt from the flow; the macro 228.00 x
       327.67 um (74,709 um²); macro_gain 24.44, 24.14 and 24.43 dB at tt, ss_cold and ff_hot,
       extracted macro, code 8 on the pins at each; the layout fault trim_bits_reversed caught
       by LVS. The CI run on 066450c, SIGNOFF PASS: LVS 560 devices and 19 ports matched (with
       R37's devices), the LEF's 19 pins, size and cover checked and ``make leftest`` 1 passed
       (R38), macro_gain 24.41, 24.11 and 24.41 dB, extracted (macro), code 8 at each; the fault
       caught by LVS.
   * - R30
     - An active trim write is safe only by the host's discipline: a code step while the
       amplifier runs kicks pbias by 88 mV and takes the follower's gate to 2.05 V at tt (design
       notes, 17); the review's extracted whole run writing 7 over 8 while active read 2.06 V at
       tt, 2.01 V at ss_cold.
     - high
     - The register drives the DAC through a latch open only while its power-down output pdc =
       PD or not RST_N is high: a write while active is stored and reaches trim at the next
       power-down (``rtl/lna_ctrl.sv``, commit cba97c5 on main; the kit-cell netlist and the
       logic bench under the new rules on branch reg). The port contract keeps "write with PD
       high" as the recommended sequence. Done; in the full run on 3726b0e.
     - ``whole`` writes a new code while active: the trim pins hold, the code arrives at the next
       PD, vterm holds; the logic bench checks each code after the power-down that applies it.
     - The full run on 3726b0e, extracted macro: the trim pins read 8 after the active write and
       the code found after the next PD (7, 7, 7, 6, 6; active_write_ok 1 at every corner).
       vterm_max_v 2.20, 2.19, 2.13, 2.24 and 2.16 V, missed (R26; its largest at the active
       reset, not the write); at the active write's clock edge the post's log lists a device
       of the bit-3 flip-flop (dfstp_1) at 2.13 V at tt, 2.01 V at ss_cold and 2.02 V at
       ss_hot, over the bar too. Logic bench: failures 0, unknown outputs 0. The CI run on
       066450c, extracted (macro): held 8, applied 7, 7, 7, 6, 6, active_write_ok 1 at every
       corner; vterm still missed inside the kit's cells (R36), and the macro's own devices hold
       the bar over the whole transient, the active write included (vterm_own 1.856, 1.768,
       1.764, 1.944, 1.942 V); logic bench failures 0, unknown outputs 0.
   * - R31
     - A reset while the amplifier runs changes the code: trimmed codes 6 and 7 go to the reset
       code 8 at once. The review's extracted whole run with RST_N pulsed for 50 ns while
       active: the follower's gate reached 2.11 V at tt and 2.07 V at ss_cold, the supply
       current swinging 0.25 to 1.04 mA.
     - high
     - The core is powered down while RST_N is low (pdc = PD or not RST_N), so the reset code
       lands in power-down and the core wakes through its ordered wake (commit cba97c5 on main).
       Done; in the full run on 3726b0e.
     - ``whole`` resets the macro while active, then wakes it: vterm over every device, the code
       on the pins; the logic bench: a reset while active raises pdc and sets trim to 8.
     - The full run on 3726b0e, extracted macro: code 8 on the pins after the reset at every
       corner, the core back within 2% of code 8's current and level 0.77, 0.95, 1.09, 0.67 and
       0.63 us after RST_N's rise. vterm_max_v 2.20, 2.19, 2.13, 2.24 and 2.16 V, each at the
       active reset's fall, inside the register's flip-flops (missed, R26); the core's own
       devices through the wake 1.91, 1.85 and 1.81 V at tt, ss_cold and ss_hot (a gate on
       lna_pd's output pdi); at ff_cold and ff_hot their largest (2.00, 1.99 V) lies elsewhere
       in the run. The CI run on 066450c, extracted (macro): code 8 after the reset at every
       corner, wake 0.77, 0.96, 1.09, 0.66 and 0.63 us; with R37's mend the macro's own devices
       hold the bar (vterm_own met at every corner, R36); the follower's gate-to-drain through
       the reset 1.805, 1.716, 1.715, 1.937 and 1.895 V (``whole``'s transients on commit
       927b3b6, extracted (macro); 1.944 V at ff_cold in the drawn macro's review, before the
       mend).
   * - R32
     - The mixer starves the amplifier's reference: a mixer header mirroring the same IBIAS pin
       halves the header unit (22 to 11 uA); code 15 gives 0.25 mA where tt needs 0.33 mA, and
       the search ends out of range.
     - high
     - Not built yet. Plan: the mixer has its own reference pin, IBIAS_MIX, a second sink of
       the host's bias generator, in the datasheet; the front-end bench prints the amplifier's
       trim code and idd beside the mixer's current.
     - not run
     - not run
   * - R33
     - The LO's C V f does not fit 0.6 mW: switch gates alone draw 43 uA at 401 MHz; every LO
       node, about 165 fF, draws 0.12 mA: 0.66 mW in all.
     - medium
     - Not built yet. Plan: the budget counts every LO node; the bar is 0.75 mW at tt, set before
       any design; mix_power at tt with the LO current apart.
     - not run
     - not run
   * - R34
     - The mixer's transconductor takes RFOUT's 1 V fall at power-down: a copy of lna_amp's
       AC-coupled pfet gate goes to about -0.85 V with its source at 1.1 V, about 1.95 V across
       the oxide at every power-down, and no row sees it.
     - high
     - Not built yet. Plan: the Gm's gates held before RFOUT falls; the front-end transient
       enters and leaves power-down; row fe_vterm over every device of both macros.
     - not run
     - not run
   * - R35
     - The mixer's rows would push CI past its aim: at twotone's cost, 20 irr samples take 50
       CPU-minutes and four rows at five corners 50 to 100 more, 31 to 37 minutes on 8 cores.
     - low
     - Not built yet. Plan: one front-end transient per corner; irr on the mixer core alone over
       a short window; fe_iip3 at tt and ss_cold with the rest on the model; the mixer's
       configuration aims at 12 minutes; .ci/run prints CI's wall time.
     - not run
     - not run
   * - R36
     - The oxide row over every device can never be met by the macro. The register's kit
       flip-flops swing an inner node between stacked devices 0.3 to 0.5 V past a rail at their
       own reset or clock edge (dfrtp_1, -0.52 V at RST_N's fall while active): 2.13 to 2.24 V
       at every corner. Three recorded attempts (Yosys's mapping, the flow's, edges slowed
       tenfold) leave it there; the cells are the foundry's.
     - medium
     - vterm keeps its limit over every device, printed unmet with its three attempts as
       out_of_reach (docs/records/vterm/, commit ad3f8bd) and pending; a new row vterm_own holds
       every thin-oxide device of the macro outside the kit's standard cells at 1.95 V at every
       corner (``brume_lna/vterm.py`` places each device of the flat extraction by its nets'
       names in the macro's schematic, a device wholly on top-level nets counted as own; commits
       eef7182 and ba815a0); the front end's fe_vterm to be split the same way when the mixer is
       built. Done; in the CI run on 066450c.
     - Rows vterm and vterm_own at five corners (``whole``'s post); tests/test_vterm.py.
     - The CI run on 066450c, extracted (macro): vterm 2.19, 2.19, 2.13, 2.23 and 2.16 V over 833
       devices, missed, each time drain to source inside a dfrtp_1 of the register (LOCKED's or
       code bit 2's) 1.8 to 3.2 ns after RST_N's fall at 7.0 us; vterm_own 1.856, 1.768, 1.764,
       1.944 and 1.942 V over 425 devices, met. brume_lna SIGNOFF OPEN on vterm alone. signoff
       reported "there is no file" for vterm's out_of_reach, which then named the attempts as
       sentences (the row stayed open and pending); commit ad3f8bd names the three record files
       and `signoff run signoff/brume_lna.toml --only spec` on it reads the row open with no such error (SIGNOFF PARTIAL, 21 of 22 spec items, vterm 2.2344 V at ff_cold).
   * - R37
     - The core's own devices pass 1.95 V at the fast corners. ff_cold: at every wake lna_pd's
       first inverter drives pdbi up in 0.165 ns and its edge kicks pdi, the second inverter's
       output, through 8.5 fF of wire coupling and the overlap capacitance to 2.001 V for 59 ps;
       at PD's fall the pull-up's middle node between its two series l=12 pfets reaches 1.981 V
       (ff_cold) and 1.993 V (ff_hot) for about 0.9 ns, the structure R26 removed from the wake
       delay.
     - high
     - Commit 927b3b6, schematic and layout alike (design notes, 25): the PD pull-up one pfet,
       w 0.42 l 18, no middle node (0.61 uA from a pin driven low at tt, 0.42 to 0.86 uA over
       the corners); 18 kohm of res_high_po in series with lna_pd's input (0.69 to 0.97 ns more
       wake delay, no standby current); pdb's line 2.8 um from pd's with a vss shield between
       (8.5 to 1.0 fF). Then three more causes: the DAC's channel lines reordered (g0 85 mV over
       VDD at the reset while active), a 20 fF nfet load on each DAC bit inverter's output (t_b
       70 mV over VDD), a vss shield between TRIM3 and IBIAS in the macro top (IBIAS 72 mV under
       VSS); and XFH, the follower's hold, w 2 to w 4 (the follower's gate 73 mV under VSS at
       ff_cold). Done; in the CI run on 066450c.
     - Row vterm_own at five corners; ``signoff sim signoff/brume_lna.toml whole --corner C
       --samples 0`` at each corner after each mend.
     - The CI run on 066450c, extracted (macro): vterm_own 1.856, 1.768, 1.764, 1.944 and
       1.942 V, met; the largest a DAC pfet's gate on the trim2 line at the write in power-down
       (tt to ff_cold; 1.944 V at ff_cold, 6 mV inside the bar) and at ff_hot the wake delay's
       node nw at RST_N's rise. The follower's gate-to-drain in the reset while active 1.805,
       1.716, 1.715, 1.937 and 1.895 V (``whole``'s transients on commit 927b3b6, extracted
       (macro)). An attempt with 26 kohm in each trim input on parallel met4 tracks raised t0r's
       figure to 2.16 V and was removed (design notes, 25).
   * - R38
     - The macro's LEF lets a chip's router in. li1, met1 and met2 were obstructed only below
       y = 215.5 um, so a router could run wires under Cdc, Cp and g1, the amplifier's input;
       met4 open over the buffer and RFOUT, met5 right of x = 180.2 um; every pin INOUT, and
       rfin, rfout and ibias USE SIGNAL. With the macro in a small top level through the kit's
       stock flow: 22 top-level nets on met1 across the input region (4150 um), a clock trunk
       on met3 right under RFIN, met4 and met5 straps over the buffer; the repair step stopped
       on the INOUT pin locked (RSZ-0074).
     - high
     - ``layout/brume_lna.tcl`` paints the kit's obstruction layers (obsli, obsm1 to obsm5)
       over the whole outline, each port's box cut out on its layer, in a cell placed after the
       GDS is written, and gives each port its direction and use (commit 2468800; design notes,
       26). Done; in the CI run on 066450c.
     - tests/test_lef.py: its reader on small LEF texts (tests/cases/lef_*.lef), and the built
       LEF by ``make leftest``, which ``make test`` runs after ``make gds``.
     - The CI run on 066450c: ``make leftest`` 1 passed on build/layout/brume_lna.lef: li1 to
       met5 closed over the outline but for the pins; INPUT: PD, CLK, RST_N, WE, LOCK, D0 to D3
       (USE SIGNAL), RFIN and IBIAS (USE ANALOG); OUTPUT: TRIM0 to TRIM3 and LOCKED (USE
       SIGNAL), RFOUT (USE ANALOG); VDD INOUT POWER, VSS INOUT GROUND. VSS now met3 y 120.02 to
       121.32, VDD met4 y 121.72 to 123.02 on the left edge. The macro run's LEF check: 19 pins,
       the size, no metal under no pin or obstruction. The small top level through the stock
       flow has not been rerun on the new LEF.
   * - R39
     - CI is over its aim before the mixer adds its own. ``bash .ci/run`` on a fresh clone of
       0baf871: 2062 s on 8 cores, 3.9 cores busy on average; the faults take 1020 s, because
       rb_to_vdd reruns the supply bench (about 380 s a corner on the extracted macro, most of it
       the clocked power-down window that is no row) at five corners two at a time; whole takes
       about 400 s a corner and saves every node (610 MB a corner).
     - medium
     - No row, corner, sample or fault dropped (design notes, 27): the clocked window a bench of
       its own (``clocked``, no row, ``make clocked``; commit 7ada73f); supply ends at 6 us with
       a 10 ns maximum step and KLU; whole saves only the terminal nets of the macro's thin-oxide
       devices and the vectors its measures read (``brume_lna/save_nets.py``, 15 MB), with a
       10 ns maximum step and KLU; twotone and the model's two-tone run with KLU. CI's budget:
       the amplifier's three configurations within 20 minutes on 8 cores and 70 CPU-minutes.
       Done; in the CI run on 066450c.
     - .ci/run's printed wall and CPU times (``bash .ci/run``, fresh clone, empty HOME, 8
       cores).
     - The CI run on 066450c: exit 0 in 855 s (14 min 15 s); ``make test`` 852.6 s of wall time
       and 3702.8 s user + 81.4 s system CPU time, 63.1 CPU-minutes: within 20 minutes and 70
       CPU-minutes. brume_lna's spec group 436 s and faults 118 s (707 s and 834 s in the full
       run on 3726b0e); brume_macro's spec group 110 s, lna_core's 9 s. A 2-core run not
       measured.
   * - R40
     - A power-down figure read on a tail. whole's ipd_ua_whole averaged 3.6 to 3.85 us, 0.2 us
       after PD's rise, while the current still decays from 117 to 47 nA (tt; settled 2.6 nA
       after 2 to 3 us).
     - low
     - Named ipd_tail_ua_whole, the entry tail 0.2 to 0.45 us after PD's rise; the settled
       figure is the supply bench's row ipd; the README and datasheet say so wherever it
       appears (design notes, 27). Done.
     - The whole bench's log at five corners.
     - The CI run on 066450c, extracted (macro): ipd_tail_ua_whole 0.074, 0.081, 0.110, 0.055
       and 0.078 uA, the entry tail, not settled; the row ipd (supply, settled) 0.0026, 0.0039,
       0.0041, 0.0029 and 0.0083 uA.
   * - R41
     - The review table named a run by a person's role: the full run on 3726b0e was called by
       who ran it, not by its command and commit.
     - low
     - Every run in the table named by its command and commit (commit 0b6a0d8: the full run on
       f2eb499, the full run on 3726b0e; the CI run on 066450c and the runs of R36 to R42 added
       the same way). Done.
     - Reading the table.
     - Every run in the table is named by its command and commit (the list under "Labels and
       runs").
   * - R42
     - The main job fails for a new user. ``make run`` on a fresh clone of 0baf871 took 8 min
       28 s on 8 cores (2 min 35 s before the macro) and ended in ``make: *** [run] Error 1``,
       because vterm misses at tt, a row already on the pending list.
     - medium
     - ``brume_lna/run_verdict.py`` judges make run's misses against signoff/pending: status 0
       when every miss stands there, printed as OPEN; 1 on a crash, a failed run or any other
       miss (commit 2f3ea22). The core's benches at a lower priority beside the flow and whole,
       whose tone runs 100 cycles (commits d97e638 and ec46769); ``make gds`` runs the flow in
       its layout mode, no DRC or slack read (commit 3a5855d). Aim: within 5 minutes from a
       fresh clone, the layout's build included. Done.
     - ``/usr/bin/time make run`` on a fresh clone, its status and time;
       tests/test_run_verdict.py.
     - Commit 3b17538: 5 min 40 s. Commit edcfd60 (its code equal to 066450c's): 3 min 58 s,
       exit 0, printing both tables and ``OPEN: row vterm missed: 2.1948 V (at most 1.95) at
       tt`` with its pending reason, then ``make run: OPEN (1 of 25 rows missed, each on
       signoff/pending ...)``.
   * - C1
     - The trim code does not survive a reset or a supply loss: the register resets to 8, so a
       die trimmed to 15 would run untrimmed in the field while every bench, which searches its
       own code, still passes.
     - high
     - The port contract (the datasheet's section "Pins and port contract"): the host stores the
       code found in production in its own non-volatile memory and writes it, with LOCK set,
       after every reset and every supply loss, with PD high. The register and its benches are
       built; trim_restore left the pending list at commit f2eb499. Since R31 a reset also
       powers the core down. Closed.
     - ``whole`` on the macro top at every corner: reset held through the operating point, the
       code found written through the pins with lock; the logic bench and the Icarus reset test.
     - The full run on f2eb499, extracted + cells (the datasheet, section "Trim register"): at every corner
       the register held code 8 through the operating point with reset held, took the code found
       at 50 MHz with lock, and reported LOCKED; logic bench failures 0, unknown outputs 0 after
       reset.
   * - C2
     - Rows that the specification requires on the extracted layout were judged on the
       schematic: the locked configuration of kind models simulates what stays schematic, and
       the plan gave the configuration of kind analog a single row.
     - medium
     - lna_core has its layout key in ``signoff/brume_lna.toml``, so every row of that
       configuration, at all five corners, simulates the extraction of the drawn core;
       ``signoff/lna_core.toml`` (kind analog) holds DRC, LVS and the locked row core_gain on the
       same extraction. Closed for the core; the register's cells stay schematic until R28.
     - Bench runs at each bench and corner; ``signoff run signoff/lna_core.toml``.
     - Extracted: every row of the README's results table. ``signoff run
       signoff/lna_core.toml``: SIGNOFF PASS, DRC no violation, LVS match (149 devices and 10
       ports; design notes, Layout), core_gain 24.28 dB or more (the README).
   * - C3
     - Under mismatch the search and the measurement must use the same die: each lna_core
       instance draws its own device errors, so a code found on one instance and measured on
       another describes no trimmed die.
     - medium
     - The ac bench's die A has nothing but the 0.3 pF next stage on RFOUT, and the search, S11
       and gain all run on it; die B, with the S-parameter ports, serves for K and \|Delta\|
       only, at A's code; the other benches search and measure their one die. Closed.
     - ``signoff sim signoff/brume_lna.toml ac --corner tt --samples 20``; ``make mc`` (200
       fixed-seed samples of ac and noise at tt).
     - 20 samples, extracted: gain 24.35 to 24.62 dB (sigma 0.080 dB), S11 -32.8 to -30.0 dB,
       codes 5 to 8, after each sample's own search (first cut, schematic: 25.62 to 25.81 dB,
       -31.3 to -28.8 dB); the bench's own IBIAS mirror draws mismatch too, which stands for the
       host reference's tolerance. ``make mc``, extracted (the Monte Carlo record): codes 5 to
       10 (mean 6.78), gain 24.25 to 24.62 dB (sigma 0.077 dB), S11 -29.2 dB worst, NF 2.31 to
       2.45 dB.
   * - D1
     - The documented wake within 1.10 us of PD's fall holds only when the core ran before that
       power-down.
     - medium
     - Narrowed in the README and datasheet; a first wake is slower. Done.
     - Reading both.
     - Both name the condition.

Noted, not faults
-----------------

The design review's "noted, not faults" and "also settled" paragraphs, and where each stands.

- The plan: CI time is dominated by whole and twotone. The full run on f2eb499 took 17 min 50 s of wall
  time on 8 cores (82 min of CPU, the faults 7.5 min; the README); CI's own 2-core machine will
  take longer than the specification's 30 minutes (not measured). No planted fault is aimed at
  whole or twotone (rb_to_vdd at ipd, rf_dropped_zero at nf, header_bit0_on_g1 at lvs,
  lock_input_for_state at logic_bench). The CI run on 066450c took 855 s and 63.1 CPU-minutes
  on 8 cores, the faults 118 s (R39).
- The first cut: S11 is judged with RFOUT on its 0.3 pF next stage, as the macro is used; the
  datasheet's section "S11 with the next stage and as a 50 ohm two-port" gives both. IIP3 is read
  at -45 dBm tones, where the IM3 slope is near 3.
- The plan for the corners: the rotation is arithmetic in ``.control``, not a transmission line
  (R11, R21); the PTAT reference is a B-source of ``temper`` (R12); the crossings of process with
  R and C run outside signoff/ (``make crossings``, R15); the oxide bar is on the voltage across
  each device's terminals (R16, widened by R26); whole states start-up at the reset code and the
  settling after the code is written as its own figure (design notes, 17).
- The extracted macro: start-up is read as the supply current and RFOUT within 2% (1.10 us at
  tt, the full run on f2eb499); the code found is two codes from the least-\|S11\| code at ff_cold, on the
  pending list (trim_best_code, R12); IIP3 at -40 dBm tones shows fifth order; whole's tone gain
  reads 0.36 dB under ac's at tt, gear integration's damping (design notes, 15). M2's Vds, 0.37 V
  at ss_hot and ff_hot in the review's runs, is under the 0.45 V that M2's comment in
  ``cells/lna_amp.spice`` still states: the comment is not yet corrected. The comment now gives
  no figure; the design notes' figures behind the sources' comments give 0.43 V at tt and 0.37 V
  at ss_hot and ff_hot, and the CI run on 066450c reads m2_vds 0.43, 0.46, 0.37, 0.47 and 0.37 V
  (extracted (core)).
- The drawn macro and the mixer: the register's pins fixed by the flow's pin constraints belong
  to R29, and the logic bench's check after the delayed apply to R30. The mixer's settled points
  (the Gm's input capacitance within RFOUT's 0.3 pF, the LO leakage judged with bondwires on the
  supplies and over mismatch samples, fe_iip3's tones on bins of their own, the TIAs' bias header
  and stability row) wait for the mixer's build (R32 to R35).
- The drawn macro: the follower's gate-to-drain reached 1.944 V at ff_cold in the reset while
  active (its gate 53 mV under VSS as XFH pulls it down), 6 mV inside the bar; with XFH at w 4
  (R37) it reads 1.805, 1.716, 1.715, 1.937 and 1.895 V (``whole``'s transients on commit
  927b3b6, extracted (macro)). The held-out trim cases pass 148 of 149: a file whose last line
  was cut mid-number still parses, now that a missing final newline is legal Touchstone, and no
  reader can tell such a cut from a shorter number (the listed strict xfail of R27).
