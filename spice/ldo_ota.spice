*------------------------------------------------------------------------------
* ldo_ota.spice : folded-cascode error amplifier referenced to VIN
*------------------------------------------------------------------------------
* OUT rises when INM rises above INP. The regulator ties INP to the reference
* and INM to FB, and the follower and pass stage supply the loop's inversion.
.subckt ldo_ota VIN VSS INP INM OUT IB EN

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias diode, 1 uA from IB
XMBD IB  IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBO IB  EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 4 uA
XMT  TAIL IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 20 um x 2 um for under 1 mV of sigma offset. The pair's n-well is tied to
* TAIL, so VIN ripple does not reach FB through the gate-to-body capacitance.
XM1  FL INM SL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2  FR INP SR TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration, about 10 kohm a side
* Holds the pair's effective gm near 23 uS at a 4 uA tail (typical), so Cc
* stays small enough for the wake-up travel.
XRSL TAIL SL VSS sky130_fd_pr__res_high_po w=1 l=30
XRSR TAIL SR VSS sky130_fd_pr__res_high_po w=1 l=30

* folding sinks, 4 uA each
* Long and wide: their mismatch reaches the input multiplied by gm/gm1, about 4.
XMN1 FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascodes, 2 uA each
XMN3 XL  VCN FL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 OUT VCN FR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-voltage PMOS cascode mirror to VIN
XMP1 PL XL  VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 PR XL  VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 XL VCP PL  VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 OUT VCP PR VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN, 1 uA into a quarter-size sink
XMB1 VBN IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCN, a long narrow diode at 0.5 uA
* Its higher current density puts VCN one Vds,sat above the cascodes' own Vgs.
XMB4 VCN IB  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VCP, a long narrow diode at 0.5 uA
XMB6 VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB7 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output held at VIN when off
XMPU OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_tail TAIL VIN 8f
Cw_fl   FL   VSS 6f
Cw_fr   FR   VSS 6f
Cw_xl   XL   VIN 6f
Cw_out  OUT  VIN 6f
Cw_vbn  VBN  VSS 4f
Cw_vcn  VCN  VSS 4f
Cw_vcp  VCP  VIN 4f
.ends ldo_ota
