* step_curve.sp : output through a 50 uA to 0.5 mA load step and back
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
Iload vout 0 PWL(0 50u 2u 50u 3u 500u 12u 500u 13u 50u 25u 50u)

.control
save v(vout) @iload[current]
set wr_singlescale
set wr_vecnames
tran 2n 25u
let iload_a = @iload[current]
wrdata step.dat v(vout) iload_a

* excursions from the level before each edge
meas tran before_rise find v(vout) at=1.9u           > /dev/null
meas tran lowest      min  v(vout) from=2u to=12u   > /dev/null
meas tran before_fall find v(vout) at=11.9u          > /dev/null
meas tran highest     max  v(vout) from=12u to=25u  > /dev/null
let undershoot = 1000*(before_rise - lowest)
let overshoot  = 1000*(highest - before_fall)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
