*------------------------------------------------------------------------------
* ldo_buffer.spice : PMOS source follower driving the pass gate
*------------------------------------------------------------------------------
.subckt ldo_buffer VIN VSS IN GATE IB IBF EN

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias mirror from VIN
XMD  IB  IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOF IB  EN  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower current source
* 28 fingers of the diode's own size, about 14 uA in all: 25 from this mirror
* and 3 from the injection mirror below. Their W/L of 56 keeps the Vds,sat
* near 0.12 V at fast_hot, so GATE can rise to VIN - 0.18 V with 50 mV to spare.
XMCS GATE IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ripple injection (feed-forward cancellation)
* Three fingers of the source take their gate from their own diode through
* RX and CX, a low pass near 110 kHz (about 300 kohm and 4.8 pF). Above it
* their gate holds still while VIN ripples, so they push gm times the ripple
* into GATE and the pass gate moves about a tenth further than VIN. That
* cancels the ripple that the array's own ro passes to VOUT near dropout,
* where the review's ideal source gave its best at k = 0.08 to 0.16. Below
* the corner the gate follows the diode, so DC and the loop are unchanged.
* Three fingers: 20 dB at every corner; four over-cancel at 50 uA, 1.95 V.
* The diode has its own bias sink (IBF): on the follower's diode, RX and CX
* loaded the mirror gate and moved the follower's current with frequency.
XMCI GATE IBX VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDF IBF  IBF VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOG IBF  EN  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high_po 0.35 um x 270 um: about 300 kohm in 20 x 0.35 um of width.
XRX  IBF  IBX VIN sky130_fd_pr__res_high_po_0p35 l=270
* NMOS gate cap to VSS, channel inverted at about 1 V: 4 x 144 um2, 4.8 pF.
* To VSS, not VIN, so that the held gate sees the ripple only through RX.
XCX  VSS  IBX VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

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
