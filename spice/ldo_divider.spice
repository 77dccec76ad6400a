*------------------------------------------------------------------------------
* ldo_divider.spice : feedback divider by two with capacitive bypass
*------------------------------------------------------------------------------
.subckt ldo_divider VSENSE FB VSS EN

* resistor halves, about 150 kohm each
* 460 squares of res_high_po at 1 um width, equal halves so the ratio tracks.
XRT VSENSE FB  VSS sky130_fd_pr__res_high_po w=1 l=460
XRB FB     BOT VSS sky130_fd_pr__res_high_po w=1 l=460

* bypass capacitors in the divider's ratio
* 1 pF across each half swamps the input pair's gate, so FB stays at half of
* VSENSE far above the loop bandwidth.
XCT VSENSE FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCB FB     BOT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ground switch, opened in power-down
* 10 um keeps its resistance near 0.1 kohm, 0.07% of the lower half.
XMS BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
Cw_fb  FB  VSS 5f
Cw_bot BOT VSS 5f
.ends ldo_divider
