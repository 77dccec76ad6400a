* biasup.sp : bias start-up after enable
*------------------------------------------------------------------------------
* supply and enable
*------------------------------------------------------------------------------
Vrail  rail 0 {vdd}
Rsrc   rail vin {rsource}
Cres   vin  0   {creservoir}
Ven    enp  0   pulse(0 {vdd} 1u 5n 5n 20u 40u)
Ren    enp  en_bias 1k

*------------------------------------------------------------------------------
* bias block and next-stage diodes
*------------------------------------------------------------------------------
Xdut   vin 0 en_bias ib_ota ib_buf ib_lim ib_pg ib_ff ldo_bias
XLota  dota dota vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLbuf  dbuf dbuf vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlim  dlim dlim vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLpg   dpg  dpg  vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLff   dff  dff  vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vota   dota ib_ota 0
Vbuf   dbuf ib_buf 0
Vlim   dlim ib_lim 0
Vpg    dpg  ib_pg  0
Vff    dff  ib_ff  0

* Gear integration: the trapezoidal rule rings in the junction charges and
* makes the branch current alternate from step to step by 20%.
.option method=gear

.control
save v(rail) v(en_bias) i(vota) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.su) v(xdut.n1) v(xdut.n2) v(xdut.ns) v(vin) v(xdut.enb)
tran 5n 11u

* The reference is read at the IB_OTA sink. A measure that fails keeps its
* sentinel, and the figure is then not printed, which voids the run.
let vhalf = 0.5*v(rail)[0]
let ten = -1
let ifinal = -1
let t90 = -1
meas tran ten when v(en_bias)=vhalf rise=1
meas tran ifinal find i(vota) at=11u
if ifinal > 0
  let ithr = 0.9*ifinal
  meas tran t90 when i(vota)=ithr cross=last
end

if ten > 0 and t90 > ten
  let settle = (t90-ten)*1e6
  echo "settle_us = $&settle"
else
  echo "biasup: settling measure failed"
end
if ifinal > 0
  let iref = ifinal*1e6
  echo "iref_ua = $&iref"
else
  echo "biasup: final current measure failed"
end
print v(xdut.vbn)[2200] v(xdut.vbp)[2200] v(xdut.vcn)[2200] v(xdut.su)[2200] v(xdut.n1)[2200] v(xdut.n2)[2200] v(xdut.ns)[2200] v(vin)[2200] v(xdut.enb)[2200]
.endc

.end
