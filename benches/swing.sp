* swing.sp : pass-gate reach at the OTA's half-gain low end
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
* the core's blocks, loop opened at VSENSE
*------------------------------------------------------------------------------
* Wired as in ldo_core, except that the current limit's clamp output is held
* by its own source instead of driving the OTA output, so the limit cannot set
* the low end. VOUT is held at 1.2 V so that the pass can carry any current.
Xbias vin 0 en_bias ib_ota ib_buf ib_lim ib_pg ib_ff ldo_bias
Xota  vin 0 ref fb out ib_ota en_amp ldo_ota
Xcomp out vin ldo_comp
Xbuf  vin 0 out gate ib_buf ib_ff en_amp ldo_buffer
Xpass vin 0 gate vout sense en_amp rep ib_buf ldo_pass
Xdiv  vsense fb 0 en_bias ldo_divider
Xilim vin 0 sense vout clamp ilim0 ilim1 ilim2 ib_lim en_amp rep ldo_ilim
Xrdiv vin rtap 0 en_bias ldo_raildiv
Xpg   vin 0 ref rtap ib_pg en_bias pgood ldo_pgood

* the core's estimated wire loads
Cw_out    out    vin 15f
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

Vsense vsense 0 1.2
Vout   vout   0 1.2
Vclamp clamp  0 0.8

* The OTA's low end is the lowest output at which its incremental gain from
* VSENSE is still half its peak. gate_low is the pass gate there.
.control
save v(out) v(gate) i(vout)
dc vsense 1.185 1.215 0.1m
let gain = abs(deriv(v(out)))
let peak = vecmax(gain)
let live = gain ge 0.5*peak
let masked_out = v(out) + 10*(1 - live)
let masked_gate = v(gate) + 10*(1 - live)
let ota_low = vecmin(masked_out)
let gate_low = vecmin(masked_gate)
let peak_gain = peak
echo "gate_low_v = $&gate_low"
echo "ota_low_v = $&ota_low"
echo "ota_peak_gain = $&peak_gain"

* net current into VOUT with the OTA at its highest output
alter vsense dc=1.4
op
let net_high = i(vout)*1e6
let gate_high = v(gate)
echo "vout_at_high_ua = $&net_high"
echo "gate_high_v = $&gate_high"
.endc
.end
