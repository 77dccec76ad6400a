* step.sp : undershoot for a 50 uA to 0.5 mA load step, and its release
.include spice/ldo_core.spice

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
* regulator and load step
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload vout 0 PWL(0 50u 2u 50u 3u 500u 12u 500u 13u 50u 20u 50u)

.control
save v(vout)
tran 2n 20u
meas tran before_v find v(vout) at=1.9u
meas tran lowest_v min v(vout) from=2u to=10u
let undershoot = 1000*(before_v - lowest_v)
echo "undershoot_mv = $&undershoot"

* release, 0.5 mA to 50 uA in 1 us
meas tran loaded_v find v(vout) at=11.9u
meas tran highest_v max v(vout) from=12u to=20u
let overshoot = 1000*(highest_v - loaded_v)
echo "release_overshoot_mv = $&overshoot"
.endc
.end
