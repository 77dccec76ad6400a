* gate_load.sp : follower conductance and its own load at GATE, 0.5 mA

* The operating point is that of the follower pole bench. A current step
* into GATE at 80 MHz then gives the node's admittance, and a zero-volt
* source in series with the pass gate splits off the array's share. What
* remains is the follower block's own: the follower's conductance, and the
* capacitance of its sources' drains, its wells and its wiring.

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail   0   {vdd}
Rsrc  rail   vin {rsource}
Cres  vin    0   {creservoir}
Ven   en_src 0   {vdd}
Ren   en_src en  1k

* The bias block's NMOS outputs, as sinks with 50 mV of compliance.
Bib   ib  0 I = 1u*tanh(max(V(ib), 0)/0.05)
Bibf  ibf 0 I = 1u*tanh(max(V(ibf), 0)/0.05)

*------------------------------------------------------------------------------
* follower driving the pass array at full load
*------------------------------------------------------------------------------
.include spice/ldo_pass.spice
Vset  set 0 dc 0.5
Rset  set in 1k
Xdut  vin 0 in gate ib ibf en ldo_buffer
Vsplit gate pg 0
Xpass vin 0 pg vout vout en 0 ib ldo_pass
Vout  vout 0 1.2
Istep 0 gate dc 0 ac 1

.control
save v(gate) i(vout) i(vsplit)

* input level
dc vset 0 1.5 1m
let delivered = i(vout)
meas dc in_set when delivered = 0.5m cross = 1
alter vset dc = $&in_set

* admittance at 80 MHz
ac lin 1 80meg 80meg
let omega = 2*pi*80e6
let whole = 1/v(gate)
let own = whole - i(vsplit)/v(gate)
let follower_ms = real(own)*1e3
let buffer_gate_pf = imag(own)/omega*1e12
let gate_node_pf = imag(whole)/omega*1e12
echo "follower_ms = $&follower_ms"
echo "buffer_gate_pf = $&buffer_gate_pf"
echo "gate_node_pf = $&gate_node_pf"
.endc
.end
