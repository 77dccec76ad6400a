*------------------------------------------------------------------------------
* ldo_buffer.spice : PMOS source follower driving the pass gate
*------------------------------------------------------------------------------
.subckt ldo_buffer VIN VSS IN GATE IB EN

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias mirror from VIN
XMD  IB  IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOF IB  EN  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower current source
* 14 times the diode, about 14 uA, in fingers of the diode's own size. Its
* W/L of 56 keeps its Vds,sat near 0.12 V at fast_hot, so GATE can rise to
* VIN - 0.18 V with 50 mV to spare.
XMCS GATE IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source follower
* Body tied to its own source in its own n-well: no body effect, and the well
* does not load GATE with a junction to VIN.
* 3 x 5 um at L 0.35 um: Vsg 0.54 V at slow_cold and 0.59 V at sf_cold for
* the low end, and still 0.1 V at fs_hot, where the lvt channel leaks, for the
* high end. Longer channels sit in a higher threshold bin and lose the low end.
XMF FD IN GATE GATE sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain switch, opened in power-down
XMFS FD EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass-gate tie to VIN in power-down
XMTIE GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ldo_buffer
