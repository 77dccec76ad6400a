* seqcheck: wake-up sequencer through d_cosim
* ============================================================================
* seqcheck.sp  Sequencer timing through d_cosim
* ============================================================================
.include spice/ldo_seq_cosim.inc

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vrail   rail 0   {vdd}
Rsource rail vin {rsource}
Cres    vin  0   {creservoir}

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
Vclk clk_s 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_s clk 1k
Ven  en_s  0 PWL(0 0 2.3u 0 2.305u {vdd})
Ren  en_s  en  1k

* Threshold for the measurements
Vhalf half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Sequencer and loads
* ----------------------------------------------------------------------------
Xseq vin 0 clk en vin en_bias en_amp ilim0 ilim1 ilim2 ready ldo_seq_cosim

Cbias  en_bias 0 50f
Camp   en_amp  0 50f
Cilim0 ilim0   0 50f
Cilim1 ilim1   0 50f
Cilim2 ilim2   0 50f
Cready ready   0 50f

.control
save v(half) v(en) v(en_bias) v(en_amp) v(ilim0) v(ilim1) v(ilim2) v(ready)
tran 5n 20u
let vhalf = v(half)[0]

* Delays from EN
* Each meas prints its own result line, which would read as a figure, so
* the lines are discarded and a failure is caught by the preset of -1.
let t_bias  = -1
let t_amp   = -1
let t_ready = -1
meas tran t_bias  trig v(en) val=$&vhalf rise=1 targ v(en_bias) val=$&vhalf rise=1 > /dev/null
meas tran t_amp   trig v(en) val=$&vhalf rise=1 targ v(en_amp)  val=$&vhalf rise=1 > /dev/null
meas tran t_ready trig v(en) val=$&vhalf rise=1 targ v(ready)   val=$&vhalf rise=1 > /dev/null

* Current limit codes, sampled between clock edges
* Only steps of exactly one code are counted, so a skipped or repeated code
* lowers the count.
let code_steps = 0
let code_last  = 0
let sample     = 1u
while sample < 19.9u
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  meas tran bit0 find v(ilim0) at=$&sample > /dev/null
  meas tran bit1 find v(ilim1) at=$&sample > /dev/null
  meas tran bit2 find v(ilim2) at=$&sample > /dev/null
  let code = (bit0 gt vhalf) + 2 * (bit1 gt vhalf) + 4 * (bit2 gt vhalf)
  if code eq code_last + 1
    let code_steps = code_steps + 1
  end
  let code_last = code
  let sample = sample + 1u
end

* Report
if t_bias gt 0
  let bias_us = t_bias / 1u
  echo "bias_us = $&bias_us"
else
  echo "bias_us failed"
end
if t_amp gt 0
  let amp_us = t_amp / 1u
  echo "amp_us = $&amp_us"
else
  echo "amp_us failed"
end
if t_ready gt 0
  let ready_us = t_ready / 1u
  echo "ready_us = $&ready_us"
else
  echo "ready_us failed"
end
echo "code_steps = $&code_steps"
echo "code_final = $&code_last"
.endc

.end
