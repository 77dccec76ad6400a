* ota_pole.sp : OTA second pole at the folding node, output held

* OUT is held at the middle of its range, 1.0 V at 1.8 V in, so that the
* OTA's own poles are seen without the compensation network.
.param vmid={vdd/2 + 0.1}

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
Vin   vin  0 {vdd}
Ven   en   0 {vdd}
Iota  ib   0 1u
Vref  vr   0 {vref}
Rref  vr   inp 10k
Vinm  inm  0 dc {vref} ac 1

*------------------------------------------------------------------------------
* amplifier with its output held
*------------------------------------------------------------------------------
Xdut  vin 0 inp inm out ib en ldo_ota
Vout  out 0 {vmid}

* Test current into the FR folding node, off in the first sweep. FR reaches
* OUT through the NMOS cascode alone, so the share of this current that
* arrives at OUT falls by 3 dB at the node's pole.
Ifr   xdut.fr 0 dc 0 ac 0

.control
save i(vout)

* transconductance from INM
ac dec 100 1k 1g
let gm = mag(i(vout))
let lag = (cph(i(vout))[0] - cph(i(vout))) * 180 / pi
meas ac gm_s find gm at=1k
meas ac gm_lag_10m_deg find lag at=10meg
let gm_us = gm_s*1e6
echo "gm_us = $&gm_us"

* folding node FR
alter vinm ac = 0
alter ifr ac = 1
ac dec 100 1k 10g
let share = mag(i(vout))
let lag = (cph(i(vout))[0] - cph(i(vout))) * 180 / pi
let edge = share[0]/sqrt(2)
meas ac fold_hz when share = $&edge fall = 1
meas ac fold_lag_10m_deg find lag at=10meg
let second_pole_mhz = fold_hz/1e6
echo "second_pole_mhz = $&second_pole_mhz"
.endc
.end
