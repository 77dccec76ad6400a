*------------------------------------------------------------------------------
* ldo_comp.spice : OTA output compensation returned to VIN
*------------------------------------------------------------------------------
.subckt ldo_comp OUT VIN

* zero near 0.48 MHz
* 205 squares of res_high_po (about 66 kohm) and 5 pF of cap_mim_m3_1 (50 x 50 um).
XRZ OUT MID VIN sky130_fd_pr__res_high_po w=1 l=205
XCC MID VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire load
Cw_mid MID VIN 10f
.ends ldo_comp
