# Test inputs of brume_lna.records

Hand-written, in the form that `signoff sim` and the Makefile's `mc` and `crossings` targets leave
(tests/test_records.py copies this folder and runs the writer from the copy's root). The figures
are made up so that each statistic and each verdict has a known answer: see the tests.

- `signoff/lna.toml`, `signoff/lna.limits.toml`: a small configuration with its include.
- `crossings/lna.crossings.toml`: a corner of its own, including the configuration.
- `runs/mc`: three mismatch samples of ac and noise at tt.
- `runs/cross_ok`: a crossing corner whose only miss is a row held at tt only.
- `runs/cross_miss`: an Lext case that misses S11 with the search ended on code 0.
- `runs/cross_fail`: a case whose supply run failed in ngspice.
