* ilim_loop.sp : current-limit loop gain with the limit active

* The limit loop closes inside the core, so the core's blocks are wired here
* as in ldo_core, with the clamp output (Y) parted from the OTA output (X).
* Code 0 holds the lowest limit under the 2.4 kohm wake load, and code 7 the
* highest under a 360 ohm overload.
.param code=0
.param rover={code > 3.5 ? 360 : 2.4k}
.param vcode={code > 3.5 ? vdd : 0}

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 {vdd}
Rsrc  rail vin {rsource}
Cres  vin  0   {creservoir}
Vref  vr   0   {vref}
Rref  vr   ref 10k
Ven   en_s 0   {vdd}
Ren1  en_s en_bias 1k
Ren2  en_s en_amp  1k
Vcd   cd_s 0   {vcode}
Rl0   cd_s ilim0   1k
Rl1   cd_s ilim1   1k
Rl2   cd_s ilim2   1k

*------------------------------------------------------------------------------
* the core's blocks, with the clamp connection broken
*------------------------------------------------------------------------------
Xbias vin 0 en_bias ib_ota ib_buf ib_lim ib_pg ib_ff ldo_bias
Xota  vin 0 ref fb x ib_ota en_amp ldo_ota
Xcomp x vin ldo_comp
Xbuf  vin 0 x gate ib_buf ib_ff en_amp ldo_buffer
Xpass vin 0 gate vout sense en_amp rep ib_buf ldo_pass
Xdiv  vout fb 0 en_bias ldo_divider
Xilim vin 0 sense vout y ilim0 ilim1 ilim2 ib_lim en_amp rep ldo_ilim
Xrdiv vin rtap 0 en_bias ldo_raildiv
Xpg   vin 0 ref rtap ib_pg en_bias pgood ldo_pgood

* the core's estimated wire loads
Cw_out    x      vin 15f
Cw_gate   gate   0   30f
Cw_fb     fb     0   10f
Cw_rtap   rtap   0   10f
Cw_sense  sense  0   10f
Cw_ib_ota ib_ota 0   20f
Cw_ib_buf ib_buf 0   20f
Cw_ib_lim ib_lim 0   20f
Cw_ib_pg  ib_pg  0   20f
Cw_rep    rep    0   20f
Cw_ib_ff  ib_ff  0   20f

* load
XCL  vout 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Vm   vout vl 0
Rov  vl   0 {rover}

* loop break: series source from Y to X, current injection into X
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0

.control
save v(x) v(y) i(vi) v(vout) v(xilim.int) i(vm)
set wr_singlescale
set wr_vecnames
op
let limit = i(vm)*1e3
let vout_op = v(vout)
let int_op = v(xilim.int)
echo "limit_ma = $&limit"
echo "limited_vout_v = $&vout_op"
alter vi acmag=1
alter ii acmag=0
ac dec 40 1k 1g
wrdata ilim_tv.dat v(x) v(y)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 1g
wrdata ilim_ti.dat i(vi)
.endc
.end
