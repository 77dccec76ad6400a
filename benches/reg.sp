* reg.sp : output error over input voltage and load
.include spice/ldo_core.spice
.param iload=500u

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
* regulator and load
*------------------------------------------------------------------------------
Xdut vin 0 vout vout ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload vout 0 {iload}

* The enables follow the rail, so each point is a regulator woken at that input.
.control
save v(vout)
let worst = 0
foreach rail 1.6 1.7 1.8 1.9 1.95
  alter vrail dc=$rail
  alter ven dc=$rail
  dc iload 50u 500u 50u
  let error = 100*abs(v(vout)/1.2 - 1)
  let peak = vecmax(error)
  if peak > worst
    let worst = peak
  end
end
echo "error_pct = $&worst"

* signed error at mid-range, for the mismatch statistics
alter vrail dc=1.8
alter ven dc=1.8
alter iload dc=250u
op
let offset = 100*(v(vout)/1.2 - 1)
echo "offset_pct = $&offset"
.endc
.end
