* ota_gain.sp : OTA DC gain into the follower and compensation network
.include spice/ldo_comp.spice
.include spice/ldo_buffer.spice

* OUT is held near the middle of its range, 1.0 V at 1.8 V in.
.param vmid={vdd/2 + 0.1}

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
Vin   vin  0 {vdd}
Ven   en   0 {vdd}
Iota  ib   0 1u
Ibuf  ibuf 0 1u
Ibff  ibff 0 1u
Vref  vr   0 {vref}
Rref  vr   inp 10k

*------------------------------------------------------------------------------
* amplifier and its load
*------------------------------------------------------------------------------
Xdut  vin 0 inp inm out ib en ldo_ota
Xcomp out vin ldo_comp
Xbuf  vin 0 out gate ibuf ibff en ldo_buffer
Cgate gate 0 0.5p

*------------------------------------------------------------------------------
* output servo
*------------------------------------------------------------------------------
* A 1 TH choke sets INM's DC level to vref + vmid - OUT, which holds OUT at
* vmid. The AC signal enters through 1 F, whose impedance is far below the
* choke's above 1 mHz.
Vset  set  0   {vref + vmid}
Esv   sv   0   set out 1
Lsv   sv   drv 1T
Cac   drv  sig 1
Vsig  sig  0   dc 0 ac 1
Rinm  drv  inm 10k

.control
save v(out) v(inm) v(inp) v(gate)
op
let out_dc = v(out)
let offset = (v(inm) - v(inp)) * 1000
echo "out_dc_v = $&out_dc"
echo "input_offset_mv = $&offset"
ac dec 20 0.1 1g
meas ac dc_gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0 fall=1
.endc
.end
