* ------------------------------------------------------------------
* macro.spice - the measured macro's surroundings
* ------------------------------------------------------------------
* The includer adds Vddm, Vsrcm (srcm) and the drivers at pdmd ... dm0d..dm3d.
Vbm vbm 0 dc {vdd}
Xrefm ibiasm vbm 0 ibias_sink
Rsrcm srcm modinm 50
Xbrdm modinm rfinm 0 board
Xmac rfinm rfoutm vddm 0 ibiasm pdm clkm rstm wem lockm dm0 dm1 dm2 dm3 trm0 trm1 trm2 trm3
+ lockedm brume_lna
Clm rfoutm 0 0.3p
Rpdm pdmd pdm 1k
Rrstm rstmd rstm 1k
Rclkm clkmd clkm 1k
Rwem wemd wem 1k
Rlockm lockmd lockm 1k
* D drivers' currents
Vidm0 dm0d dm0s dc 0
Vidm1 dm1d dm1s dc 0
Vidm2 dm2d dm2s dc 0
Vidm3 dm3d dm3s dc 0
Rdm0 dm0s dm0 1k
Rdm1 dm1s dm1 1k
Rdm2 dm2s dm2 1k
Rdm3 dm3s dm3 1k
