* ============================================================================
* ldo_seq_cosim.inc  Wake-up sequencer in Icarus through d_cosim
* ============================================================================
* Build the logic with "make cosim" before a run. signoff links the .vvp
* named through $ROOT into each run folder, so plain ngspice needs that
* path edited. VIN is left open because the output bridges swing from 0 to
* {vdd}, and it keeps the pin order of the hardened macro. The output bridges
* keep the XSPICE default delay of 1 ns. The input bridges delay by 1 ps
* only: with 1 ns, Icarus ran ahead to events that the analog steps had not
* reached, and ngspice stopped with a time reversal in the Icarus shim.

.subckt ldo_seq_cosim VIN VSS CLK EN POR_N PGOOD EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 READY

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
Ainputs [%vd(CLK VSS) %vd(EN VSS) %vd(POR_N VSS) %vd(PGOOD VSS)]
+ [clk_d en_d por_d good_d] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
Alogic [clk_d en_d por_d good_d] [bias_d amp_d ilim0_d ilim1_d ilim2_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/ldo_seq.vvp"]

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
Aoutputs [bias_d amp_d ilim0_d ilim1_d ilim2_d ready_d]
+ [%vd(bias_a VSS) %vd(amp_a VSS) %vd(ilim0_a VSS) %vd(ilim1_a VSS)
+  %vd(ilim2_a VSS) %vd(ready_a VSS)] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* ----------------------------------------------------------------------------
* Output resistance
* ----------------------------------------------------------------------------
Rbias  bias_a  EN_BIAS 1k
Ramp   amp_a   EN_AMP  1k
Rilim0 ilim0_a ILIM0   1k
Rilim1 ilim1_a ILIM1   1k
Rilim2 ilim2_a ILIM2   1k
Rready ready_a READY   1k

.ends ldo_seq_cosim
