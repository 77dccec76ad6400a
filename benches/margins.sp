* margins.sp : saturation margins of the OTA and follower in closed loop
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

* Device parameters are read by name, so this bench runs on the schematic only.
.control
op
let ota_out = v(xdut.out)
let gate = v(xdut.gate)
echo "ota_out_v = $&ota_out"
echo "gate_v = $&gate"
let mn1 = @m.xdut.xota.xmn1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_mn1_v = $&mn1"
let mn2 = @m.xdut.xota.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_mn2_v = $&mn2"
let mn3 = @m.xdut.xota.xmn3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xota.xmn3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_mn3_v = $&mn3"
let mn4 = @m.xdut.xota.xmn4a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xota.xmn4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_mn4_v = $&mn4"
let mp1 = @m.xdut.xota.xmp1a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xota.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]
echo "margin_mp1_v = $&mp1"
let mp2 = @m.xdut.xota.xmp2a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xota.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
echo "margin_mp2_v = $&mp2"
let mp3 = @m.xdut.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mp3_v = $&mp3"
let mp4 = @m.xdut.xota.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xota.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mp4_v = $&mp4"
let mcs = @m.xdut.xbuf.xmcs.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbuf.xmcs.msky130_fd_pr__pfet_01v8[vdsat]
echo "margin_mcs_v = $&mcs"
let mf = @m.xdut.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mf_v = $&mf"
let vsg = v(xdut.gate) - v(xdut.out)
echo "follower_vsg = $&vsg"
.endc
.end
