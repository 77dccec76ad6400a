*------------------------------------------------------------------------------
* ldo_bias.spice : beta-multiplier bias with five current sinks
*------------------------------------------------------------------------------
.subckt ldo_bias VIN VSS EN_BIAS IB_OTA IB_BUF IB_LIM IB_PG IB_FF

* enable inverter
XMIP ENB EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ENB EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* beta multiplier
*------------------------------------------------------------------------------

* NMOS pair, K = 4, weak inversion
XMN1  N1  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A N2  VBN NS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B N2  VBN NS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C N2  VBN NS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D N2  VBN NS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
* The drain of MN2 would otherwise follow VIN, which costs about 3% of
* current across the input range.
XMC1  VBN VCN N1  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2A VBP VCN N2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2B VBP VCN N2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2C VBP VCN N2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2D VBP VCN N2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source resistor
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=170

* PMOS mirror
* lvt keeps VBP high enough for the cascodes at 1.55 V and the slow corner.
XMP1 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias, a quarter of the reference
XMPB VCN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1    l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBA VCN VCN VB1 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBB VB1 VCN VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XMCP VBP EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN VBN ENB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCB VCN ENB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------

* weak pull-up, throttled by VCN once the reference runs
XMSE SE  ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 SU  VCN SE  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense and kick
XMS2 SU  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 VBP SU  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 SU  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* output sinks
*------------------------------------------------------------------------------
XMO1 O1     VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1 IB_OTA VCN O1  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 O2     VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 IB_BUF VCN O2  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 O3     VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 IB_LIM VCN O3  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 O4     VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4 IB_PG  VCN O4  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO5 O5     VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK5 IB_FF  VCN O5  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_VBN VBN VSS 5f
Cw_VBP VBP VSS 5f
Cw_VCN VCN VSS 4f
Cw_NS  NS  VSS 3f
Cw_SU  SU  VSS 2f
Cw_ENB ENB VSS 2f

.ends ldo_bias
