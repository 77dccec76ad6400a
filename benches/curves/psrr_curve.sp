* psrr_curve.sp : supply rejection curves at both loads and rail ends
.include spice/ldo_core.spice

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vrail rail 0 dc {vdd} ac 1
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
Iload vout 0 500u

.control
save v(vin) v(vout)
set wr_singlescale
set wr_vecnames
* light and full load at both ends of the rail
foreach volts 1.6 1.95
  alter vrail dc=$volts
  foreach amperes 50u 500u
    alter iload dc=$amperes
    ac dec 40 10 100meg
    wrdata psrr_{$amperes}_{$volts}.dat v(vin) v(vout)
  end
end

* PSRR at 1 MHz at 0.5 mA and 1.6 V, printed
alter vrail dc=1.6
alter iload dc=500u
ac dec 40 10 100meg
let psrr_db = db(v(vin)/v(vout))
meas ac full_low_rail_1m_db find psrr_db at=1meg

.endc
.end
