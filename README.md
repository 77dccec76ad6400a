# Sensor Wake Regulator

## 1 Design

The sensor wake regulator is a capless low-dropout regulator hard macro in SKY130 (sky130A). It supplies 1.2 V at 50 uA to 0.5 mA to a pressure-sensor chip from a rectified RF rail of 1.6 to 1.95 V, over -20 to 85 C, with a 50 pF cap_mim_m3_1 load as its only output capacitance. Its main figure is supply rejection across the band of logic and rectifier ripple.

A folded-cascode OTA with a PMOS input pair compares the divided output with a 0.6 V reference. Its output, its compensation network and a PMOS source follower are all referenced to VIN, and the follower drives the gate of a pfet_01v8_lvt pass array at L = 0.35 um. The pass gate therefore follows supply ripple with a low and constant drive impedance. A beta multiplier with a start-up branch biases every block. A replica finger of the pass array feeds a current limit whose threshold is stepped in three bits for soft start. A SystemVerilog sequencer, run through ngspice d_cosim from a 1 MHz clock, releases the bias, then the OTA, then steps the limit, then raises READY.

The following diagram shows the blocks and the main signals.

```
 rail ──20 ohm──┬── VIN ──────────────────────────────────────────────────┐
          reservoir                                                       │
 VREF ──10k── INP ┐                                         ldo_pass (switch, array, replica)
                 ldo_ota ── OUT ──┬── ldo_buffer ── GATE ───────────────┤        │
 FB ───────── INM ┘               │         ▲                          VOUT     SENSE
  ▲                           ldo_comp      │ CLAMP                      │        │
  │                         (Rz, Cc to VIN) └──── ldo_ilim ◄─────────────┼────────┘
 ldo_divider ◄── VSENSE ◄─────────────────────────────────────────────────┘── 50 pF MIM + load
 ldo_bias ──► IB_OTA, IB_BUF, IB_LIM
 ldo_por (VIN) ──► POR_N ─┐
 CLK 1 MHz, EN ───────────┴─► ldo_seq ──► EN_BIAS, EN_AMP, ILIM<2:0>, READY
```

## 2 Blocks and ports

Each analog block is one hand-written SPICE subcircuit in spice/, and ldo_core wires them. The following table lists the blocks and their ports.

| Block | Function | Ports |
|---|---|---|
| ldo_bias | beta multiplier (res_high_po) with start-up branch, opened by EN_BIAS low | VIN VSS EN_BIAS IB_OTA IB_BUF IB_LIM |
| ldo_ota | folded cascode, PMOS input, cascode mirror to VIN, output pulled to VIN when off | VIN VSS INP INM OUT IB EN |
| ldo_comp | Rz (res_high_po) in series with Cc (cap_mim_m3_1) from OUT to VIN | OUT VIN |
| ldo_buffer | pfet_01v8_lvt source follower, body tied to its source, pass-gate tie to VIN when off | VIN VSS IN GATE IB EN |
| ldo_pass | pfet_01v8 disconnect switch, pfet_01v8_lvt pass array of 5 um fingers, one replica finger | VIN VSS GATE VOUT SENSE EN |
| ldo_divider | res_high_po halves with cap_mim_m3_1 across each, opened by EN low | VSENSE FB VSS EN |
| ldo_ilim | replica current against a 3-bit threshold on a 1 pF integrating node, clamp on the OTA output | VIN VSS SENSE VOUT CLAMP ILIM0 ILIM1 ILIM2 IB EN |
| ldo_por | delay on VIN with a Schmitt trigger, holds the sequencer in reset while the rail rises | VIN VSS POR_N |
| ldo_core | wiring of the analog blocks above, with the VSENSE Kelvin pin | VIN VSS VOUT VSENSE VREF EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 |
| ldo_seq | wake-up sequencer in SystemVerilog | clk en por_n en_bias en_amp ilim[2:0] ready |

The ports differ from the architecture plan in three places. ldo_pass has a VSS pin for the inverter that drives its disconnect switch and for its wire loads. ldo_por is a block of its own, and ldo_seq has a por_n input, so that a rail rising with EN already high clears the sequencer just as EN low does.

## 3 Results

Every figure below comes from the schematic with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout or from a model. The figures of the following table come from `signoff run signoff/ldo.toml` (signoff 1.6c), which ran each bench at the typical, slow_cold and fast_hot corners and the reg bench over 30 fixed-seed mismatch samples. It ended SIGNOFF OPEN, with 22 of 30 rows met and the 8 rows of the parts not built yet failing. The worst value over the corners and conditions is given with where it fell.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical | 1.164 to 1.236 V | 1.2010 V | typical |
| function | 1.164 to 1.236 V | 1.1981 to 1.2022 V | slow_cold, fast_hot |
| regulation | at most 3 % | 0.421 % | fast_hot |
| regulation_mismatch | at most 3 % | 1.962 % | typical, sample 9 of 30 |
| psrr_to_100k | at least 20 dB | 23.59 dB | slow_cold, 500 uA, 1.6 V |
| psrr_1m | at least 10 dB | 12.91 dB | fast_hot, 500 uA, 1.6 V |
| psrr_1m_to_10m | at least 0 dB | 12.53 dB | fast_hot, 500 uA, 1.6 V |
| psrr_1m_stretch | at least 18 dB (stretch) | 12.91 dB, missed | fast_hot, 500 uA, 1.6 V |
| phase_margin | at least 50 deg | 64.75 deg | fast_hot, 50 uA, 1.95 V |
| undershoot | at most 150 mV | 137.92 mV | fast_hot, 1.95 V |
| ready_time | at most 20 us | 15.21 us | every corner |
| ready_settled | at most 2 % | 0 % | every corner |
| wake_overshoot | at most 1.3 V | 1.2022 V | fast_hot |
| ground_current | at most 70 uA | 54.99 uA | typical, 1.8 V |
| powerdown_current | at most 10 uA | 0.1098 uA | fast_hot |
| powerdown_current_stretch | at most 2 uA (stretch) | 0.1098 uA | fast_hot |
| gate_headroom | at most 0.85 V | 0.697 V | slow_cold, 1.6 V |
| bias_startup | at most 3 us | 0.116 us | slow_cold |
| bias_current | at least 0.5 uA | 0.794 uA | slow_cold |
| limit_phase_margin | at least 45 deg | 68.09 deg | slow_cold, code 0 |
| limit_ringing | at most 10 mV | 0.0009 mV | slow_cold |
| pass_intrinsic_gain | at least 4 | 7.51 | fast_hot, 1.6 V |
| por_function | 1.164 to 1.236 V | 1.1981 to 1.2022 V | slow_cold, fast_hot |
| por_ready_settled | at most 2 % | 0.172 % | fast_hot, 50 us ramp |

The last five rows are the project's own, for the stability of the current-limit loop, the pass array's gm ro and a wake with EN tied to VIN as the rail rises. The same run also printed the figures of the following table, which no row judges.

| Figure | Value | Bench |
|---|---|---|
| loop crossover | 1.05 to 1.51 MHz at 50 uA, 5.88 to 7.09 MHz at 500 uA | loop |
| loop gain margin | 11.87 dB at least (slow_cold, 500 uA, 1.95 V) | loop |
| FB to VSENSE ratio | 0.470 to 0.488 from crossover to 10 MHz | loop |
| OTA travel after EN_AMP | 0.33 (fast_hot), 1.08 (typical), 2.27 us (slow_cold) | wake |
| lowest limit code that regulates at 0.5 mA | code 2 at every corner | wake |
| limit current | code 0: 0.236 to 0.284 mA; code 7: 1.445 to 2.357 mA | ilim_loop |
| limit-loop crossover | 0.62 to 2.07 MHz | ilim_loop |
| limit-loop gain margin | 20.32 dB at least (fast_hot, code 7) | ilim_loop |
| POR release, 5 us rail ramp | at 1.80, 1.60, 1.95 V of rail (typical, slow_cold, fast_hot) | porwake |
| POR release, 50 us rail ramp | at 1.42, 1.47, 1.32 V of rail | porwake |

Some benches run only where their row is stated. They were also run once each with `signoff sim signoff/ldo.toml BENCH --corner CORNER` at the other corners, which the following table lists. The gate_headroom row applies at slow_cold and 1.6 V only, so its typical and fast_hot values judge nothing.

| Bench | Corner | Figures |
|---|---|---|
| swing | typical | gate_low 1.017 V, pass current at the highest OTA output -1.0 uA |
| swing | fast_hot | gate_low 1.252 V, pass current at the highest OTA output 15.06 uA |
| pd | typical, slow_cold | 0.00022 uA, 0.000064 uA |
| iq | slow_cold, fast_hot | 46.85 uA, 66.93 uA |

## 4 Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with the packages of requirements.txt, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off.

The main job, the whole-circuit wake-up at the typical corner with the sequencer through d_cosim, is run by:

```
make wake
```

The project's tests are passed by:

```
make test
```

CI runs `bash .ci/run`, which builds the sequencer from source, runs `signoff run` on each configuration in signoff/, prints the open items and then calls `make test`.

## 5 Open items

Every row, cell and fault of the specification that is not built or not met yet is listed in signoff/pending with its reason, and CI prints that list. The open items are the following:

- the Verilog-A model and its agreement row
- the sequencer's self-checking bench, reset test and stock-flow rows
- the layouts of ldo_ota, ldo_buffer and ldo_pass, so every row above is judged on the schematic
- the four planted faults
- the run at the crossings of the specification's ranges
- the datasheet
- the stretch row psrr_1m_stretch, missed at 12.91 dB
- the power-on reset's level detection

The power-on reset is a delay on VIN with no level detector. A rail that rises more slowly than the delay releases it early, at 1.42 V of rail for a 50 us ramp at typical. The porwake bench still met its rows with 50 us ramps because READY rises about 15 us after the release, when the ramp has ended. A much slower ramp would raise READY while the rail is still rising, and no bench runs one yet.

The design failures met so far, with their causes and fixes, are kept in the document Design failures, and the findings of the design review with the runs that cover them in the document Design review, both in doc/.
