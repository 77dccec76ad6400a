* buffer_pole.sp : follower pole at the pass gate, 0.5 mA load

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail   0   {vdd}
Rsrc  rail   vin {rsource}
Cres  vin    0   {creservoir}
Ven   en_src 0   {vdd}
Ren   en_src en  1k

* The bias block's NMOS output, as a sink with 50 mV of compliance.
Bib   ib 0 I = 1u*tanh(max(V(ib), 0)/0.05)

*------------------------------------------------------------------------------
* follower driving the pass array at full load
*------------------------------------------------------------------------------
* IN comes from a source through 1 kohm. Its level is searched so that the
* pass array delivers 0.5 mA into VOUT, held at 1.2 V.
.include spice/ldo_pass.spice
Vset  set 0 dc 0.5 ac 1
Rset  set in 1k
Xdut  vin 0 in gate ib ibf en ldo_buffer
Xpass vin 0 gate vout vout en 0 ib ldo_pass
Bibf  ibf 0 I = 1u*tanh(max(V(ibf), 0)/0.05)
Vout  vout 0 1.2

.control
save v(set) v(in) v(gate) i(vout)

* input level
dc vset 0 1.5 1m
let delivered = i(vout)
meas dc in_set when delivered = 0.5m cross = 1
set in_level = "$&in_set"
alter vset dc = $in_level

* operating point
op
let gate_v = v(gate)
let vsg_v = v(gate) - v(in)
echo "gate_v = $&gate_v"
echo "follower_vsg_v = $&vsg_v"

* pole: where GATE's response to IN falls 3 dB below its value at 1 kHz
ac dec 40 1k 1g
let response = db(v(gate)/v(set))
let edge = response[0] - 3
meas ac pole_hz when response = $&edge fall = 1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
.endc
.end
