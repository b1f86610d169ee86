* ac: brume-lna small-signal bench: trim search, gain and S11 on one die; K and |Delta| on a ported copy
* ------------------------------------------------------------------
* ac.sp - trim, gain, S11 and stability at one corner
* ------------------------------------------------------------------

* Die A: trim, gain, S11
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* Die B: ported copy for K
* Port 2 through a DC block: a port is 50 ohm at DC too.
Vddp vddp 0 dc {vdd}
Vbp vbp 0 dc {vdd}
Xrefp ibiasp vbp 0 ibias_sink
Vp1 modinp 0 dc 0 ac 1 portnum 1 z0 50
Xbrdp modinp rfinp 0 board
Xdutp rfinp rfoutp vddp 0 ibiasp t0p t1p t2p t3p pdp pdp lna_core
Clp rfoutp 0 0.3p
Cblk rfoutp p2 1u
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rt0p t0d t0p 1k
Rt1p t1d t1p 1k
Rt2p t2d t2p 1k
Rt3p t3d t3p 1k
Rpdp pdd pdp 1k

.control
.include lib/trim_search.ctl
* Operating point
op
let ia = -i(vdd)
let ib = -i(vddp)
let hdr_vds = v(vdd) - v(xdut.vcore)
let m2_vds = v(xdut.vcore) - v(xdut.out)
let rfout_dc = v(rfout)
let ibias_ua = 1e6*i(vib)
echo ibias_ua = $&ibias_ua
let idd_a_ma = 1000*ia
let idd_b_ma = 1000*ib
echo idd_a_ma = $&idd_a_ma
echo idd_b_ma = $&idd_b_ma
echo hdr_vds = $&hdr_vds
echo m2_vds = $&m2_vds
echo rfout_dc = $&rfout_dc
* S11 over the band
ac lin 51 401e6 406e6
let gam = v(modin) - 1
let s11 = db(gam)
meas ac s11_max_db max s11
* Datasheet curves to 500 MHz
ac lin 201 300e6 500e6
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.txt v(modin) v(rfout)
* Gain at 403 MHz
ac lin 1 403e6 403e6
let g = db(v(rfout))
let gain_db = g
echo gain_db = $&gain_db
* K and |Delta| to 5 GHz
* A decade grid misses 5 GHz itself: a second sweep appends it.
sp dec 40 1e6 5e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 1 5e9 5e9
set appendwrite
unset wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
unset appendwrite
let fstop = frequency
let sp_stop_ghz = real(fstop)/1e9
echo sp_stop_ghz = $&sp_stop_ghz
* Die B's two-port S11
sp lin 51 401e6 406e6
let s11p = db(s_1_1)
meas sp s11_2port_max_db max s11p
.endc
.end
