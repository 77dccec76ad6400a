* swing.sp : lowest pass gate, and pass current at the highest OTA output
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
* regulator with the loop opened at VSENSE
*------------------------------------------------------------------------------
* VSENSE 0.2 V low drives the OTA to its lowest output, 0.2 V high to its
* highest. VOUT is held at 1.2 V so the pass current can be read.
Xdut vin 0 vout vsense ref en_bias en_amp ilim0 ilim1 ilim2 ldo_core
Vsense vsense 0 1.0
Vout   vout   0 1.2

.control
save v(xdut.gate) v(xdut.out) i(vout)
op
let gate_low = v(xdut.gate)
let out_low = v(xdut.out)
echo "gate_low_v = $&gate_low"
echo "ota_low_v = $&out_low"

alter vsense dc=1.4
op
let pass_high = i(vout)*1e6
let gate_high = v(xdut.gate)
echo "pass_at_high_ua = $&pass_high"
echo "gate_high_v = $&gate_high"
.endc
.end
