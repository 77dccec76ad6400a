* lightstep.sp : steps from no load, for the gated minimum load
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
* regulator and load steps from no load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload vout 0 PWL(0 0 2u 0 3u 10u 22u 10u 23u 0 45u 0 46u 500u 65u 500u 66u 0 85u 0)

* The gated load closes a loop of its own (pass current, replica sink,
* gate of the load) that the Tian break at FB does not cut. Its ringing is
* read as the peak-to-peak output over the last 5 us after each edge. A full
* step from no load to 0.5 mA and back follows, outside the specified range.
.control
save v(vout)
tran 10n 85u
meas tran up_max max v(vout) from=17u to=22u
meas tran up_min min v(vout) from=17u to=22u
meas tran down_max max v(vout) from=37u to=42u
meas tran down_min min v(vout) from=37u to=42u
meas tran lowest_v min v(vout) from=2u to=22u
meas tran highest_v max v(vout) from=22u to=42u
let ring_up = 1000*(up_max - up_min)
let ring_down = 1000*(down_max - down_min)
let ring = max(ring_up, ring_down)
echo "light_ringing_mv = $&ring"
echo "light_step_low_v = $&lowest_v"
echo "light_step_high_v = $&highest_v"
meas tran idle_v find v(vout) at=45u
meas tran full_low_v min v(vout) from=45u to=65u
meas tran full_high_v max v(vout) from=65u to=85u
let full_down = 1000*(idle_v - full_low_v)
let full_up = 1000*(full_high_v - idle_v)
echo "no_load_step_down_mv = $&full_down"
echo "no_load_step_up_mv = $&full_up"
.endc
.end
