* pgood.sp : power-good threshold and hysteresis

* The input is swept slowly up through the threshold and back from a source
* of the rail divider's own impedance (its two legs and their capacitors in
* parallel).
.param sweep=200u

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Ven   en_s 0   PWL(0 0 1u 0 1.005u {vdd})
Ren   en_s en_bias 1k
Vtap  tap_s 0  PWL(0 {vref - 0.03} 5u {vref - 0.03} {5u + sweep} {vref + 0.005} {5u + 2*sweep} {vref - 0.03})
Rtap  tap_s tap 345k
XCtap tap   0   sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Vhalf half 0   {vdd/2}

*------------------------------------------------------------------------------
* bias and comparator
*------------------------------------------------------------------------------
Xbias vin 0 en_bias ib_ota ib_buf ib_lim ib_pg ib_ff ldo_bias
Xpg   vin 0 ref tap ib_pg en_bias pgood ldo_pgood
Cw_ib_pg ib_pg 0 20f
Rota  vin ib_ota 100k
Rbuf  vin ib_buf 100k
Rlim  vin ib_lim 100k
Rff   vin ib_ff  100k

.tran 50n {5u + 2*sweep}

.control
save v(tap) v(ref) v(pgood) v(half) i(vrail)
run
let threshold = v(half)[length(time) - 1]
let reference = v(ref)[length(time) - 1]
meas tran rise_at when v(pgood)=$&threshold rise=1 td=5u > /dev/null
meas tran fall_at when v(pgood)=$&threshold fall=1 td=5u > /dev/null
meas tran tap_rise find v(tap) at=$&rise_at > /dev/null
meas tran tap_fall find v(tap) at=$&fall_at > /dev/null
meas tran low_before find v(pgood) at=4u > /dev/null
let threshold_pct = 100*(reference - tap_rise)/reference
let release_pct = 100*(reference - tap_fall)/reference
let hysteresis_mv = 1000*(tap_rise - tap_fall)
echo "pgood_threshold_pct = $&threshold_pct"
echo "pgood_release_pct = $&release_pct"
echo "pgood_hysteresis_mv = $&hysteresis_mv"
echo "pgood_low_before_v = $&low_before"
.endc
.end
