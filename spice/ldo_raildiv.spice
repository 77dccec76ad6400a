*------------------------------------------------------------------------------
* ldo_raildiv.spice : rail divider for the power-good comparator
*------------------------------------------------------------------------------
* TAP is 7/18 of VIN, so the comparator's trip of about 1.5 % below VREF
* reads as a rail of about 1.52 V. The loop already regulates there at
* 0.5 mA at every corner, and a 1.6 V rail still leaves 1.589 V at the pin
* with that load.
.subckt ldo_raildiv VIN TAP VSS EN

* upper leg, 11 units of about 80 kohm
* Units of one size, so the ratio holds over process and temperature. About
* 1.45 Mohm in all keeps the rail's share of the ground current near 1.2 uA.
XRT1  VIN  T1   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT2  T1   T2   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT3  T2   T3   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT4  T3   T4   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT5  T4   T5   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT6  T5   T6   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT7  T6   T7   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT8  T7   T8   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT9  T8   T9   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT10 T9   T10  VSS sky130_fd_pr__res_high_po_0p35 l=80
XRT11 T10  TAP  VSS sky130_fd_pr__res_high_po_0p35 l=80

* lower leg, 7 units
XRB1  TAP  B1   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB2  B1   B2   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB3  B2   B3   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB4  B3   B4   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB5  B4   B5   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB6  B5   B6   VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB7  B6   BOT  VSS sky130_fd_pr__res_high_po_0p35 l=80

* bypass capacitors in the inverse ratio
* TAP then follows the rail in ratio at every frequency, and the
* comparator's kick back through its pair's gates stays small.
XCT VIN TAP sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCB TAP BOT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ground switch, opened in power-down
* About 0.6 kohm on, 0.1 % of the lower leg.
XMS BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_tap TAP VSS 3f
Cw_bot BOT VSS 2f
.ends ldo_raildiv
