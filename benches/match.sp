* match: the L-section working of brume-lna against simulation, and the trim's reach.
* After the search: Re(Gamma) at 403 MHz at codes 0, 8 and 15 (rg_code0/8/15, at the corner's own
* temperature and supply); then, at the found code:
*   rin_error_pct  |Rin from (RF + Zo)/(1 + gm*Zo) / simulated Rin - 1|, with gm = gmn + gmp and
*                  ro = 1/(gds1 + gds2) from the operating point, RF from its two poly sections,
*                  and the complex Zo = ro || 1/(jw*Cout), Cout taken from the simulated core gain
*                  Av = v(out)/v(g1) = (1 - gm*RF)*Zo/(Zo + RF); simulated Rin = 1/Re(Y) at g1,
*                  Y = current into the RFIN pin (it all passes Cdc) over v(g1).
*   lift_error_db  |20 log10(|v(g1)|/Va) - 20 log10(sqrt(1 + Q^2))|, Q = w*Rp*Cp from the
*                  admittance at the pad (Rp = 1/Re(Y), Cp = Im(Y)/w), the lossless L-section's lift.
* The operating-point parameters are the schematic's device names (a drawn core needs --schematic).
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
set found = $code
foreach c 0 8 15
  set apply = $c
  set level = $vcorner
  .include lib/apply_code.ctl
  ac lin 1 403e6 403e6
  let rg = real(v(modin)) - 1
  echo rg_code$c = $&rg
end
set apply = $found
.include lib/apply_code.ctl
op
let gmx = @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8[gm]
let rox = 1/(@m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8[gds])
let rfx = @r.xdut.xamp.xrf.rhead[resistance] + @r.xdut.xamp.xrf.rbody[resistance]
set gmv = "$&gmx"
set rov = "$&rox"
set rfv = "$&rfx"
ac lin 1 403e6 403e6
let w = 2*pi*403e6
let av = v(xdut.out)/v(xdut.xamp.g1)
let zo = -av*$rfv/(av - 1 + $gmv*$rfv)
let zin_work = ($rfv + zo)/(1 + $gmv*zo)
let yg = i(vpin)/v(xdut.xamp.g1)
let rin_sim = 1/real(yg)
let rin_work = 1/real(1/zin_work)
let rin_error_pct = 100*abs(rin_work/rin_sim - 1)
let ypad = i(vpin)/v(rfin)
let qp = imag(ypad)/real(ypad)
let lift_work = 10*log10(1 + qp^2)
let lift_sim = 20*log10(abs(v(xdut.xamp.g1)))
let lift_error_db = abs(lift_sim - lift_work)
let rin_sim_ohm = rin_sim
let rin_simple_ohm = ($rfv + $rov)/(1 + $gmv*$rov)
echo rin_sim_ohm = $&rin_sim_ohm
echo rin_simple_ohm = $&rin_simple_ohm
echo rin_error_pct = $&rin_error_pct
echo lift_error_db = $&lift_error_db
.endc
.end
