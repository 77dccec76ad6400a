* limhold.sp : wake with the lowest limit code held

* The sequencer is replaced by sources that hold limit code 0, below the
* 0.5 mA that the wake load asks, so the output stops near 0.5 V.
.include spice/ldo_core.spice

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Venb  enb_s 0  PWL(0 0 1u 0 1.005u {vdd})
Renb  enb_s en_bias 1k
Vena  ena_s 0  PWL(0 0 5u 0 5.005u {vdd})
Rena  ena_s en_amp  1k
Rl0   0 ilim0 1k
Rl1   0 ilim1 1k
Rl2   0 ilim2 1k

*------------------------------------------------------------------------------
* regulator and load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Rload vout 0 2.4k

.control
save v(vout)
tran 5n 25u
meas tran final_v avg v(vout) from=23u to=25u > /dev/null
meas tran peak_v max v(vout) from=5u to=25u > /dev/null
meas tran late_max max v(vout) from=15u to=25u > /dev/null
meas tran late_min min v(vout) from=15u to=25u > /dev/null
let upper = 1.1*final_v
meas tran settle_at when v(vout)=$&upper fall=last > /dev/null
let settle_us = settle_at/1u - 5
let limit_ma = final_v/2.4
let overshoot = 100*(peak_v/final_v - 1)
let ring = 1000*(late_max - late_min)
echo "held_vout_v = $&final_v"
echo "held_limit_ma = $&limit_ma"
echo "held_overshoot_pct = $&overshoot"
echo "held_ringing_mv = $&ring"
echo "held_settle_us = $&settle_us"
.endc
.end
