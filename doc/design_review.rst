brume-lna: cases from the second review of the plan
===================================================

Three cases were raised by reading the plan and the specification. Each is entered here in the
project's words, with what was run and where it stands.

1. The trim code does not survive a reset or a supply loss
----------------------------------------------------------

The register that holds the code resets to 8, and nothing in the plan restores the production code
after a reset or a power cycle, so a die trimmed to 15 would run untrimmed in the field while every
bench, which searches its own code, still passes. The register is not built yet. The rule now
stands in the README's port contract: the host stores the code found at production test in its own
non-volatile memory and writes it, with lock set, after every reset and every supply loss, before
the receiver is used. The case is on the pending list (trim_restore) until the register, its bench
and the datasheet carry it.

2. Rows that the specification requires on the extracted layout are judged on the schematic
--------------------------------------------------------------------------------------------

The locked configuration is of kind models, which simulates what stays schematic; only a
configuration of kind analog simulates the extracted core, and the plan gave that configuration a
single row. Layout would then add capacitance at g1 and out and resistance in the gate and MIM
connections that no binding row would see. Now lna_core has its layout key in
signoff/brume_lna.toml, so every row of that configuration, at all five corners, simulates the
extraction of the drawn core; signoff/lna_core.toml, of kind analog, holds DRC, LVS and the locked
row core_gain on the same extraction. Run: ``signoff sim signoff/brume_lna.toml BENCH --corner C
--samples 0`` for each bench and corner (the README's results table) and ``signoff run
signoff/lna_core.toml`` (SIGNOFF PASS). Closed.

3. Under mismatch the search and the measurement must use the same die
----------------------------------------------------------------------

In a mismatch run each lna_core instance draws its own device errors, so a code found on one
instance and measured on another describes no trimmed die. The ac bench was built with this rule:
die A has nothing but the 0.3 pF next stage on RFOUT, and the search, S11 and gain all run on it;
die B, with the S-parameter ports, serves for K and delta only, at A's code. The other benches
search and measure their one die. Run: the 20 mismatch samples of ``signoff sim
signoff/brume_lna.toml ac --corner tt --samples 20`` on the extracted core: gain 24.35 to 24.62 dB
and S11 -32.8 to -30.0 dB after each sample's own search (first cut, schematic: 25.62 to 25.81 dB,
-31.3 to -28.8 dB).
