* iq.sp : input and ground current at a steady load, from a transient
.include spice/ldo_core.spice
.param iload=500u
.csparam cres={creservoir}
.csparam load={iload}

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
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

* The current is averaged at the VIN pin, after the reservoir.
.control
save i(vrail) v(vin) v(vout)
tran 10n 10u
meas tran input_a avg i(vrail) from=6u to=10u
meas tran reservoir_v find v(vin) at=6u
meas tran reservoir_end_v find v(vin) at=10u
let charge_a = cres*(reservoir_end_v - reservoir_v)/4u
let input = 1e6*(-input_a - charge_a)
let ground = input - 1e6*load
echo "input_ua = $&input"
echo "ground_ua = $&ground"
.endc
.end
