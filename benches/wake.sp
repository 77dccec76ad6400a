* wake.sp : whole regulator woken by the sequencer at 0.5 mA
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
* The core comes first, as in the reg bench, so that a mismatch sample
* draws the same core in both.
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
Xpor vin 0 por_n ldo_por
Xseq vin 0 clk en por_n pgood en_bias en_amp ilim0 ilim1 ilim2 ready ldo_seq_cosim
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Rload vout 0 2.4k

.control
save v(half) v(en) v(en_amp) v(ready) v(vout) v(ilim0) v(ilim1) v(ilim2)
tran 5n 35u
let threshold = v(half)[0]

* final value and the moment READY rises
meas tran final_v find v(vout) at=35u > /dev/null
meas tran ready_s trig v(en) val=$&threshold rise=1 targ v(ready) val=$&threshold rise=1 > /dev/null
meas tran ready_at when v(ready)=$&threshold rise=1 > /dev/null
meas tran vout_ready find v(vout) at=$&ready_at > /dev/null
meas tran peak max v(vout) > /dev/null

* OTA travel: en_amp up to the pass conducting
meas tran travel_s trig v(en_amp) val=$&threshold rise=1 targ v(vout) val=0.1 rise=1 > /dev/null

* limit code when the output first comes within 2% of its final value
let near = 0.98*final_v
meas tran near_at when v(vout)=$&near rise=1 > /dev/null
meas tran bit0 find v(ilim0) at=$&near_at > /dev/null
meas tran bit1 find v(ilim1) at=$&near_at > /dev/null
meas tran bit2 find v(ilim2) at=$&near_at > /dev/null

let ready_us = ready_s/1u
let error_at_ready = 100*abs(vout_ready/final_v - 1)
let travel_us = travel_s/1u
let code = (bit0 gt threshold) + 2*(bit1 gt threshold) + 4*(bit2 gt threshold)
echo "vout_v = $&final_v"
echo "ready_us = $&ready_us"
echo "error_at_ready_pct = $&error_at_ready"
echo "peak_v = $&peak"
echo "ota_travel_us = $&travel_us"
echo "regulating_code = $&code"
.endc
.end
