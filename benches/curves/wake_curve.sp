* wake_curve.sp : wake-up sequence of the whole regulator at 0.5 mA
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.inc

*------------------------------------------------------------------------------
* supplies, clock and enable
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Vclk  clk_s 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk  clk_s clk 1k
Ven   en_s  0 PWL(0 0 2.3u 0 2.305u {vdd})
Ren   en_s  en  1k
Vhalf half 0 {vdd/2}

*------------------------------------------------------------------------------
* sequencer, regulator and load
*------------------------------------------------------------------------------
Xpor vin 0 por_n ldo_por
Xseq vin 0 clk en por_n pgood en_bias en_amp ilim0 ilim1 ilim2 ready ldo_seq_cosim
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Rload vout 0 2.4k

.control
save v(half) v(en) v(en_bias) v(en_amp) v(ilim0) v(ilim1) v(ilim2) v(ready) v(vout)
set wr_singlescale
set wr_vecnames
tran 5n 35u
wrdata wake.dat v(en) v(en_bias) v(en_amp) v(ilim0) v(ilim1) v(ilim2) v(ready) v(vout)

* READY after EN, and the final output
let threshold = v(half)[0]
meas tran final_v find v(vout) at=35u > /dev/null
meas tran ready_s trig v(en) val=$&threshold rise=1 targ v(ready) val=$&threshold rise=1 > /dev/null
let ready_us = ready_s/1u
echo "vout_v = $&final_v"
echo "ready_us = $&ready_us"
.endc
.end
