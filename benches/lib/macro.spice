* The surroundings of the measured brume-lna macro (cells/brume_lna.spice) in the whole and supply
* benches, beside the search die of lib/around.spice: its reference sink on its own bench supply
* vbm (the host's PTAT generator), the 50 ohm source from node srcm through the board and package,
* the 0.3 pF next stage on RFOUT, and the 1 kohm in series with each input pin. The includer adds
* Vddm (the macro's supply, node vddm), Vsrcm (the source's EMF at srcm) and the pin drivers at
* nodes pdmd, rstmd, clkmd, wemd, lockmd and dm0d..dm3d. Vidm0..Vidm3 carry the D drivers'
* currents; the other drivers' currents are their own sources'.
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
Vidm0 dm0d dm0s dc 0
Vidm1 dm1d dm1s dc 0
Vidm2 dm2d dm2s dc 0
Vidm3 dm3d dm3s dc 0
Rdm0 dm0s dm0 1k
Rdm1 dm1s dm1 1k
Rdm2 dm2s dm2 1k
Rdm3 dm3s dm3 1k
