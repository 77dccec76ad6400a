* pass_gate_cap.sp : pass array gate capacitance at 0.5 mA
.include spice/ldo_pass.spice

* The array runs as in the follower pole bench: fed from the rail through its
* source resistance and reservoir, delivering 0.5 mA into an output held at
* 1.2 V (the 50 pF load is a short at 80 MHz). The gate is driven directly,
* its level searched for the load, and its admittance at the follower's
* 80 MHz pole gives the capacitance that the follower drives.

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail   0   {vdd}
Rsrc  rail   vin {rsource}
Cres  vin    0   {creservoir}
Ven   en_src 0   {vdd}
Ren   en_src en  1k

*------------------------------------------------------------------------------
* pass array with its gate driven
*------------------------------------------------------------------------------
Vgate gate 0 dc 1 ac 1
Xpass vin 0 gate vout vout en 0 vin ldo_pass
Vout  vout 0 1.2

.control
save i(vgate) i(vout)

* gate level for 0.5 mA
dc vgate 0 2 1m
let delivered = i(vout)
meas dc gate_set when delivered = 0.5m fall = 1
alter vgate dc = $&gate_set

* capacitance at 80 MHz
ac lin 1 80meg 80meg
let farads = -imag(i(vgate))/(2*pi*80e6)
let pass_gate_pf = farads*1e12
echo "pass_gate_pf = $&pass_gate_pf"
.endc
.end
