* Wrapper deck whose READY bridge reaches no pin
.subckt ldo_seq_cosim VIN VSS CLK EN POR_N PGOOD EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 READY

Ainputs [%vd(EN VSS) %vd(PGOOD VSS)
+ %vd(CLK VSS) %vd(POR_N VSS)] [en_d good_d clk_d por_d] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2}

Alogic [good_d clk_d por_d en_d] [ready_d ilim2_d bias_d ilim0_d amp_d ilim1_d] seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/ldo_seq.vvp"]

Aoutputs [amp_d bias_d ilim0_d ilim1_d ilim2_d ready_d]
+ [%vd(amp_a VSS) %vd(bias_a VSS) %vd(ilim0_a VSS) %vd(ilim1_a VSS)
+  %vd(ilim2_a VSS) %vd(ready_a VSS)] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

Rbias  bias_a  EN_BIAS 1k
Ramp   EN_AMP  amp_a   1k
Rilim0 ilim0_a ILIM0   1k
Rilim1 ilim1_a ILIM1   1k
Rilim2 ilim2_a ILIM2   1k

.ends ldo_seq_cosim
