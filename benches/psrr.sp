* psrr.sp : supply rejection referred to the VIN pin
.include spice/ldo_core.spice
.param iload=500u

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 dc {vdd} ac 1
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Ven   en   0   {vdd}
Ren1  en   en_bias 1k
Ren2  en   en_amp  1k
Rl0   en   ilim0   1k
Rl1   en   ilim1   1k
Rl2   en   ilim2   1k

*------------------------------------------------------------------------------
* regulator and load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload vout 0 {iload}

.control
save v(vin) v(vout)
op
ac dec 40 10 20meg
let psrr_db = db(v(vin)/v(vout))
meas ac worst_to_100k_db min psrr_db from=10 to=100k
meas ac at_1m_db find psrr_db at=1meg
meas ac worst_1m_to_10m_db min psrr_db from=1meg to=10meg
.endc
.end
