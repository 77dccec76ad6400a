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

* Small signal first, then 50 mV peak to peak, read over the last five
* cycles once the feed-forward filter (1.5 us) and the loop have settled.
.control
save v(vin) v(vout)
op
ac lin 1 1meg 1meg
let ac_db = db(v(vin)/v(vout))
meas ac ac_1m_db find ac_db at=1meg
tran 1n 20u 0 1n
meas tran vin_pp pp v(vin) from=15u to=20u
meas tran vout_pp pp v(vout) from=15u to=20u
let large = 20*log10(vin_pp/vout_pp)
let gap = abs(large - ac_1m_db)
echo "large_1m_db = $&large"
echo "large_gap_db = $&gap"
.endc
.end
