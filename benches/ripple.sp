* ripple.sp : rejection of a large 1 MHz ripple against the AC figure
.include spice/ldo_core.spice
.param iload=500u
.param ripple=25m

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 dc {vdd} ac 1 sin({vdd} {ripple} 1meg 0 0 0)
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

* Small signal first, then 50 mV peak to peak. The fundamental at VIN and
* VOUT is taken on a uniform 2 ns grid over the last five cycles, once the
* feed-forward filter (1.5 us) and the loop have settled. The peak-to-peak
* ratio beside it counts the harmonics too.
.control
save v(vin) v(vout)
op
ac dec 20 100k 10meg
let ac_db = db(v(vin)/v(vout))
meas ac ac_1m_db find ac_db at=1meg
set small = $&ac_1m_db
tran 2n 15u 0 2n
meas tran vin_pp pp v(vin) from=10u to=15u
meas tran vout_pp pp v(vout) from=10u to=15u
let peak = 20*log10(vin_pp/vout_pp)
set peak_db = $&peak
linearize v(vin) v(vout)
let first = 5000
let last = 7499
let t = time[first,last]
let w = 2*pi*1e6
let vi = v(vin)[first,last]
let vo = v(vout)[first,last]
let in_amp = 2*sqrt(mean(vi*sin(w*t))^2 + mean(vi*cos(w*t))^2)
let out_amp = 2*sqrt(mean(vo*sin(w*t))^2 + mean(vo*cos(w*t))^2)
let large = 20*log10(in_amp/out_amp)
let gap = abs(large - $small)
echo "large_1m_db = $&large"
echo "large_pp_db = $peak_db"
echo "large_gap_db = $&gap"
.endc
.end
