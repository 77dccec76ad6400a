*------------------------------------------------------------------------------
* ldo_comp.spice : OTA output compensation returned to VIN
*------------------------------------------------------------------------------
.subckt ldo_comp OUT VIN

* zero near 0.35 MHz
* 45 kohm in res_high_po (138 squares) and 10 pF in cap_mim_m3_1 (70 x 70 um).
XRZ OUT MID VIN sky130_fd_pr__res_high_po w=1 l=205
XCC MID VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire load
Cw_mid MID VIN 10f
.ends ldo_comp
