*------------------------------------------------------------------------------
* ldo_pass.spice : pass array, replica finger and disconnect switch
*------------------------------------------------------------------------------
.subckt ldo_pass VIN VSS GATE VOUT SENSE EN REP IBB

* enable inverter
XMIP ENB EN VIN  VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* disconnect switch
* 16 x 10 um keeps the drop near 15 mV at 0.6 mA, ss, -20 C (85 ohm for 50 um).
* Regular threshold, so the stack with the off pass array leaks little at ff, 85 C.
XMSW VSW ENB VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=16 ad=2.9 as=2.9 pd=20.6 ps=20.6

* pass array
* 32 fingers of 5 um give 0.6 mA at Vsg 0.72 V and Vsd 0.37 V at ss, -20 C.
XMP VOUT GATE VSW VSW sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica finger
* Same size and bin as one array finger, so the ratio is the finger count.
XMR SENSE GATE VSW VSW sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load-gated minimum load
* At no load the pass must still carry enough current that its gate stays off
* VIN and the loop keeps its phase margin. Hot and fast at 50 uA the gate
* still comes within about 0.12 V of VIN, with the OTA output at its ceiling.
* LK sums four off fingers of the array's own size (its leakage, which
* grows hot and fast) and a 0.5 uA floor from the follower's bias mirror; XMLO
* draws 20 times that from VOUT. XMLG, half of the current limit's replica
* sink (REP), takes 1/64 of the pass current back out of LK, so the load
* fades out as the real load rises and is off above about 30 uA plus 64 times
* the leakage. At 0.5 mA the ground current is then the bias alone at every
* corner, where an always-on load of ten times the leakage drew 0.56 mA at
* fs_hot. Ratio 20 and not more: at 80 the gated load's own gain around the
* loop cost 20 degrees of no-load phase margin.
XML  LK VSW VSW VSW sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLF LK IBB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD LK LK  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, w 16 l 2: half of XMRD (w 32 l 2) in the current limit.
XMLG LK REP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLO VOUT LK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ldo_pass
