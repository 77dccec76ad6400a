* porwake.sp : wake with EN tied to VIN as the rail rises from 0 V
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.inc

* The rectified rail ramps from 0 V in {tramp}, and EN follows it through
* 1 kohm, so only the power-on reset can clear the sequencer.
.param tramp=5u

*------------------------------------------------------------------------------
* supplies, clock and enable
*------------------------------------------------------------------------------
Vrail rail 0 PWL(0 0 {tramp} {vdd})
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Vclk  clk_s 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk  clk_s clk 1k
Ren   vin  en  1k
Vhalf half 0 {vdd/2}

*------------------------------------------------------------------------------
* reset, sequencer, regulator and load
*------------------------------------------------------------------------------
* The core comes first, as in the reg bench, so that a mismatch sample
* draws the same core in both.
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
Xpor vin 0 por_n ldo_por
Xseq vin 0 clk en por_n pgood en_bias en_amp ilim0 ilim1 ilim2 ready ldo_seq_cosim
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Rload vout 0 2.4k

.tran 5n {tramp + 30u}

.control
save v(half) v(vin) v(por_n) v(en_amp) v(ready) v(vout) v(vr)
run
let threshold = v(half)[length(time) - 1]
let stop = time[length(time) - 1] - 10n

* final value, and READY against the output when it rises
meas tran final_v find v(vout) at=$&stop > /dev/null
meas tran ready_at when v(ready)=$&threshold rise=1 > /dev/null
meas tran vout_ready find v(vout) at=$&ready_at > /dev/null
meas tran rail_ready find v(vin) at=$&ready_at > /dev/null
meas tran release_at when v(por_n)=$&threshold rise=1 > /dev/null
meas tran rail_release find v(vin) at=$&release_at > /dev/null
meas tran peak max v(vout) > /dev/null

meas tran rail_up when v(vin)=$&threshold rise=1 > /dev/null
let ready_us = (ready_at - rail_up)/1u
let error_at_ready = 100*abs(vout_ready/final_v - 1)
echo "por_vout_v = $&final_v"
echo "por_ready_us = $&ready_us"
echo "por_error_at_ready_pct = $&error_at_ready"
echo "por_peak_v = $&peak"
echo "por_release_rail_v = $&rail_release"
echo "por_rail_at_ready_v = $&rail_ready"
.endc
.end
