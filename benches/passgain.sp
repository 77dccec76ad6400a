* passgain.sp : pass array intrinsic gain at 0.5 mA
.include spice/ldo_pass.spice

* The gate is servoed so that the array carries the load at a held drain.
* At constant current gm ro is the drain step over the gate step.
.param iload=500u

*------------------------------------------------------------------------------
* pass array with its gate servo
*------------------------------------------------------------------------------
Vin   vin  0 {vdd}
Ven   en   0 {vdd}
Xpass vin 0 gate vout sense en 0 vin ldo_pass
Vsen  sense vout 0
Iload vout 0 {iload}
Vset  set  0 1.2
* The servo is bounded to the rails, or the operating point can settle with
* the gate tens of volts high, held there by gate tunnelling current.
Bgate gate 0 V = min(max(1e4*(v(vout) - v(set)), 0), {vdd})

.control
save v(gate) v(vout) v(vin)
op
let gate0 = v(gate)
let drain0 = v(vout)
let vsg = v(vin) - v(gate)
alter vset dc=1.21
op
let gain = -(v(vout) - op1.drain0)/(v(gate) - op1.gate0)
echo "pass_gm_ro = $&gain"
echo "pass_vsg_v = $&op1.vsg"
.endc
.end
