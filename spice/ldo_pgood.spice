*------------------------------------------------------------------------------
* ldo_pgood.spice : power-good comparator against VREF
*------------------------------------------------------------------------------
* PGOOD rises when IN comes within about 9 mV (1.5 %) of VREF, and falls
* about 8 mV lower. The offset is built into the pair's width ratio, so it
* is n UT ln(k) and grows with temperature.
.subckt ldo_pgood VIN VSS VREF IN IB EN PGOOD

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode, 1 uA from IB
XMBD IB  IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBO IB  EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, 1 uA
XMT  TAIL IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, reference fingers 16 % wider than those on IN
* Near weak inversion at 1 uA, so the width ratio sets the trip 8 to
* 10 mV below VREF. The pair is wide for a 0.3 % sigma of trip, because
* lvt matches poorly. Its well is tied to TAIL, as in the OTA.
XMR1 DR VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMR2 DR VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMR3 DR VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMR4 DR VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMF1 X  IN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF2 X  IN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF3 X  IN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF4 X  IN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hysteresis finger, joins the reference side while PGOOD is high
XMH  H  VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHS DR GOODB H   TAIL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror load
* Weak inversion, so DR stays low enough for the pair at fs, 85 C, where
* TAIL is only 0.82 V.
XMLD DR DR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLO X  DR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain stage, 1 uA load
* X swings only up to TAIL, so it drives a common source, not an inverter.
* Twice the mirror's W/L at twice its current, so Y flips with X at DR.
XMG  Y  X  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGL Y  IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGZ Y  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters
XMAP GOODB Y VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAN GOODB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP PGOOD GOODB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XMBN PGOOD GOODB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cw_ib    IB    VSS 3f
Cw_tail  TAIL  VSS 3f
Cw_dr    DR    VSS 2f
Cw_x     X     VSS 2f
Cw_y     Y     VSS 2f
Cw_goodb GOODB VSS 2f
Cw_pgood PGOOD VSS 5f
.ends ldo_pgood
