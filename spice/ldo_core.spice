*------------------------------------------------------------------------------
* ldo_core.spice : capless regulator core, all analog blocks wired
*------------------------------------------------------------------------------
.subckt ldo_core VIN VSS VOUT VSENSE VREF EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 PGOOD

* bias
Xbias VIN VSS EN_BIAS IB_OTA IB_BUF IB_LIM IB_PG IB_FF ldo_bias

* error amplifier and compensation
Xota  VIN VSS VREF FB OUT IB_OTA EN_AMP ldo_ota
Xcomp OUT VIN ldo_comp

* output stage
Xbuf  VIN VSS OUT GATE IB_BUF IB_FF EN_AMP ldo_buffer
Xpass VIN VSS GATE VOUT SENSE EN_AMP REP IB_BUF ldo_pass

* feedback
* The divider opens with the bias, so FB has settled before the OTA is released.
Xdiv  VSENSE FB VSS EN_BIAS ldo_divider

* current limit
Xilim VIN VSS SENSE VOUT OUT ILIM0 ILIM1 ILIM2 IB_LIM EN_AMP REP ldo_ilim

* rail monitor for READY
* The comparator watches the rail, not FB, so that an offset of the loop
* cannot hold READY low.
Xrdiv VIN RTAP VSS EN_BIAS ldo_raildiv
Xpg   VIN VSS VREF RTAP IB_PG EN_BIAS PGOOD ldo_pgood

* estimated wire loads
Cw_out    OUT    VIN 15f
Cw_gate   GATE   VSS 30f
Cw_fb     FB     VSS 10f
Cw_rtap   RTAP   VSS 10f
Cw_sense  SENSE  VSS 10f
Cw_ib_ota IB_OTA VSS 20f
Cw_ib_buf IB_BUF VSS 20f
Cw_ib_lim IB_LIM VSS 20f
Cw_ib_pg  IB_PG  VSS 20f
Cw_ib_ff  IB_FF  VSS 20f
Cw_rep    REP    VSS 20f
.ends ldo_core
