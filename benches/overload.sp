* overload.sp : 100 ohm overload at the top limit code, then released
.include spice/ldo_core.spice
.param iload=50u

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
* regulator, load and overload
*------------------------------------------------------------------------------
* The overload is a bench switch, 100 ohm from 5 us to 25 us with 100 ns
* edges, so its release is as abrupt as a load switch opening.
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Vil   vout vil 0
Iload vil  0   {iload}
Vwin win 0 PWL(0 0 5u 0 5.1u 1 25u 1 25.1u 0)
Bover vout 0 I = v(win)*v(vout)/100

.control
save v(vout) v(win) i(vil)
tran 2n 60u
meas tran before_v find v(vout) at=4.9u
meas tran held_v avg v(vout) from=20u to=25u
meas tran peak_v max v(vout) from=25u to=60u
meas tran final_v avg v(vout) from=55u to=60u
meas tran base_a avg i(vil) from=20u to=25u
let limit_ma = 1000*(held_v/100 + base_a)
echo "limit_ma = $&limit_ma"
echo "release_peak_v = $&peak_v"
echo "held_v = $&held_v"
echo "recovered_v = $&final_v"
.endc
.end
