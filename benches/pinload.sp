* pinload.sp : switching charge of the sequencer's pins into ldo_core
.include spice/ldo_core.spice

*------------------------------------------------------------------------------
* supplies and reference
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k

*------------------------------------------------------------------------------
* pins in wake order, then back down
*------------------------------------------------------------------------------
* Each pin is driven straight from its source with 1 ns edges, so the
* source's current is the pin's own charge.
Vbias en_bias 0 PWL(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
Vamp  en_amp  0 PWL(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
Vl0   ilim0   0 PWL(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0)
Vl1   ilim1   0 PWL(0 0 5.5u 0 5.501u {vdd} 7.5u {vdd} 7.501u 0)
Vl2   ilim2   0 PWL(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)

*------------------------------------------------------------------------------
* regulator and load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Rload vout 0 2.4k

.control
save v(rail) i(vbias) i(vamp) i(vl0) i(vl1) i(vl2)
tran 0.5n 12u
let swing = v(rail)[0]

* charge over 200 ns from each edge
meas tran bias_up   integ i(vbias) from=0.99u  to=1.19u  > /dev/null
meas tran bias_down integ i(vbias) from=10.99u to=11.19u > /dev/null
meas tran amp_up    integ i(vamp)  from=2.99u  to=3.19u  > /dev/null
meas tran amp_down  integ i(vamp)  from=8.99u  to=9.19u  > /dev/null
meas tran l0_up     integ i(vl0)   from=4.99u  to=5.19u  > /dev/null
meas tran l0_down   integ i(vl0)   from=6.99u  to=7.19u  > /dev/null
meas tran l1_up     integ i(vl1)   from=5.49u  to=5.69u  > /dev/null
meas tran l1_down   integ i(vl1)   from=7.49u  to=7.69u  > /dev/null
meas tran l2_up     integ i(vl2)   from=5.99u  to=6.19u  > /dev/null
meas tran l2_down   integ i(vl2)   from=7.99u  to=8.19u  > /dev/null

* source current is negative while it charges the pin
let en_bias_ff = 1e15*max(-bias_up, bias_down)/swing
let en_amp_ff  = 1e15*max(-amp_up, amp_down)/swing
let ilim0_ff   = 1e15*max(-l0_up, l0_down)/swing
let ilim1_ff   = 1e15*max(-l1_up, l1_down)/swing
let ilim2_ff   = 1e15*max(-l2_up, l2_down)/swing
echo "en_bias_ff = $&en_bias_ff"
echo "en_amp_ff = $&en_amp_ff"
echo "ilim0_ff = $&ilim0_ff"
echo "ilim1_ff = $&ilim1_ff"
echo "ilim2_ff = $&ilim2_ff"
.endc
.end
