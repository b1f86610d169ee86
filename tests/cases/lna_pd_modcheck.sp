* lna_pd alone, for the kit's model parameter check (finding R17 of the design review)
* ------------------------------------------------------------------
* lna_pd_modcheck.sp - lna_pd alone for the parameter check
* ------------------------------------------------------------------
* A test input written by the project: tests/test_pd_modcheck.py fills in the fields between at signs
* (the kit's model files for one corner, cells/lna_pd.spice, VDD), and runs it with a start-up
* file that leaves ng_nomodcheck out, so that a device in a bin failing BSIM's own check stops
* the run.
* Copy 1: the PD pin driven low through 1 kohm (the pull-up's current, ipu_ua).
* Copy 2: the pin left open with a 10 nA leak to VSS (its level over VDD, vfloat_rel).
.include @HEADER@
.include @CELL@
Vdd vdd 0 dc @VDD@
Vpd pdd 0 dc 0
Rpd pdd pdin 1k
XPD pdin pdin pd pdb vdd 0 lna_pd
XPF pinf pinf pdf pdbf vdd 0 lna_pd
Ileak pinf 0 10n
.control
op
let ipu_ua = 1e6*abs(i(vpd))
let vfloat_rel = v(pinf)/v(vdd)
echo ipu_ua = $&ipu_ua
echo vfloat_rel = $&vfloat_rel
.endc
.end
