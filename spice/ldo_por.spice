*------------------------------------------------------------------------------
* ldo_por.spice : power-on reset on VIN for the sequencer
*------------------------------------------------------------------------------
.subckt ldo_por VIN VSS POR_N

* delay capacitor and its charging path
* A long PMOS charges 1 pF from the rail, so POR_N stays low for some
* microseconds after the rail rises. When the rail collapses, the same device
* and its drain junction discharge the node only to about a threshold above
* ground, and then only by leakage, so a rail that returns before then does
* not re-arm the reset.
XMCH DLY VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD  DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Schmitt trigger
XMS1 MIDN DLY VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2 SOUT DLY MIDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3 MIDN SOUT VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4 MIDP DLY VIN  VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS5 SOUT DLY MIDP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS6 MIDP SOUT VSS VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XMOP POR_N SOUT VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XMON POR_N SOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cw_dly  DLY  VSS 3f
Cw_sout SOUT VSS 2f
Cw_porn POR_N VSS 5f
.ends ldo_por
