*------------------------------------------------------------------------------
* ldo_buffer.spice : PMOS source follower driving the pass gate
*------------------------------------------------------------------------------
.subckt ldo_buffer VIN VSS IN GATE IB EN

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias mirror from VIN
XMD  IB  IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOF IB  EN  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower current source
* 14 copies of the diode, about 14 uA. Wide at L 1 um so GATE can rise to VIN - 0.15 V.
XMCS GATE IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source follower
* Body tied to its own source in its own n-well: no body effect, and the well
* does not load GATE with a junction to VIN.
* 8 x 5 um at L 0.7 um, Vsg 0.48 V at typical. At L 0.35 um the Vsg moved
* with the OTA output through channel-length modulation.
XMF FD IN GATE GATE sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain switch, opened in power-down
XMFS FD EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass-gate tie to VIN in power-down
XMTIE GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cw_ib  IB  VIN 5f
Cw_fd  FD  VSS 5f
Cw_enb ENB VSS 2f
.ends ldo_buffer
