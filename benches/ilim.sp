ldo_ilim testbench
* ============================================================================
* ilim.sp  trip points, clamp range and limit loop of ldo_ilim
* ============================================================================

* ----------------------------------------------------------------------------
* Rail, output and controls
* ----------------------------------------------------------------------------
Vrail  rail 0 {vdd}
Rsrc   rail vin {rsource}
Cres   vin 0 {creservoir}
Vout   vout 0 1.2

Ven    en_src 0 {vdd}
Ren    en_src en 1k
Vc0    c0_src 0 0
Rc0    c0_src ilim0 1k
Vc1    c1_src 0 0
Rc1    c1_src ilim1 1k
Vc2    c2_src 0 0
Rc2    c2_src ilim2 1k

* ----------------------------------------------------------------------------
* Open limit, replica gate swept
* ----------------------------------------------------------------------------
* The IB sink has 50 mV of compliance like the NMOS mirror that drives it.
Vmsup  vin vin_dut 0
Bib    ib 0 I = 1u*tanh(max(V(ib), 0)/0.05)
Xdut   vin_dut 0 sense vout clamp ilim0 ilim1 ilim2 ib en ldo_ilim

Vgate  gate_src rail 0
Rgate  gate_src gate 1k
Xrep   drain gate vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vmrep  drain sense 0

* OTA stand-in. The main loop holds OUT at 0.5 V, a level it takes in limit.
Vmclp  clamp out 0
Rz     out outz 45k
Cc     outz vin 10p
Iota   out 0 4u
Vhold  out 0 0.5

* ----------------------------------------------------------------------------
* Closed limit loop, broken at the replica gate
* ----------------------------------------------------------------------------
* The follower is an ideal gain of 0.9 with a 25 MHz pole in its 1 kohm and
* the gate capacitance. OUT is set by the loop with the 4 uA OTA sink only.
Bib2   ib2 0 I = 1u*tanh(max(V(ib2), 0)/0.05)
Xloop  vin 0 sense2 vout clamp2 ilim0 ilim1 ilim2 ib2 en ldo_ilim
Rz2    clamp2 clampz 45k
Cc2    clampz vin 10p
Iota2  clamp2 0 4u
Efol   follow shift clamp2 0 0.9
Vshift shift 0 0.5
Vinj   follow inject DC 0 AC 1
Rgate2 inject gate2 1k
Cgate2 gate2 vin 6.4p
Xrep2  sense2 gate2 vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set noaskquit

* ----------------------------------------------------------------------------
* Trip points and clamp range
* ----------------------------------------------------------------------------
op
let vdd_level = v(rail)
set vdd_level = "$&vdd_level"

* code 0
dc vgate -0.2 -1.1 -2m
let irep = i(vmrep)
let iclamp = i(vmclp)
let trip = -1
meas dc trip find irep when iclamp = 1u cross = 1
if trip > 0
  let trip_ua = trip*1e6
  echo "trip_code0_ua = $&trip_ua"
else
  echo "trip_code0_ua failed"
end
let clamp_max_ua = iclamp[length(iclamp) - 1]*1e6
echo "clamp_max_ua = $&clamp_max_ua"
let offset = -1
let sense_delta = v(sense)-v(vout)
meas dc offset find sense_delta when irep = 17u cross = 1
if offset > -1
  let sense_offset_mv = offset*1e3
  echo "sense_offset_mv = $&sense_offset_mv"
else
  echo "sense_offset_mv failed"
end
let isupply = -1
meas dc isupply find i(vmsup) when irep = 17u cross = 1
if isupply > -1
  let supply_ua = isupply*1e6
  echo "supply_ua = $&supply_ua"
else
  echo "supply_ua failed"
end

* code 7
alter vc0 dc = $vdd_level
alter vc1 dc = $vdd_level
alter vc2 dc = $vdd_level
dc vgate -0.2 -1.1 -2m
let irep = i(vmrep)
let iclamp = i(vmclp)
let trip = -1
meas dc trip find irep when iclamp = 1u cross = 1
if trip > 0
  let trip_ua = trip*1e6
  echo "trip_code7_ua = $&trip_ua"
else
  echo "trip_code7_ua failed"
end
let off = -1
meas dc off find iclamp when irep = 25u cross = 1
if off > -1
  let clamp_off_na = off*1e9
  echo "clamp_off_na = $&clamp_off_na"
else
  echo "clamp_off_na failed"
end

.endc
.end
