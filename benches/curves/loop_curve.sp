* loop_curve.sp : loop gain curves by Tian's method at the light and full load
.include spice/ldo_core.spice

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
Xdut vin 0 y x ref en_bias en_amp ilim0 ilim1 ilim2 pgood ldo_core
XCL  y 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Iload y 0 500u

* loop break: series source from Y to X, current injection into X
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0

.control
save v(x) v(y) i(vi)
set wr_singlescale
set wr_vecnames

* light load
alter iload dc=50u
alter vi acmag=1
alter ii acmag=0
ac dec 40 10 1g
wrdata loop_50u_tv.dat v(x) v(y)
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
wrdata loop_50u_ti.dat i(vi)

* full load
alter iload dc=500u
alter vi acmag=1
alter ii acmag=0
ac dec 40 10 1g
wrdata loop_500u_tv.dat v(x) v(y)
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
wrdata loop_500u_ti.dat i(vi)
.endc
.end
