# Sensor Wake Regulator

## 1 Design

The sensor wake regulator is a capless low-dropout regulator hard macro in SKY130 (sky130A). It supplies 1.2 V at 50 uA to 0.5 mA to a pressure-sensor chip from a rectified RF rail of 1.6 to 1.95 V, over -20 to 85 C, with a 50 pF cap_mim_m3_1 load as its only output capacitance. Its main figure is supply rejection across the band of logic and rectifier ripple.

A folded-cascode OTA with a PMOS input pair compares the divided output with a 0.6 V reference. Its output, its compensation network and a PMOS source follower are all referenced to VIN, and the follower drives the gate of a pfet_01v8_lvt pass array at L = 0.35 um. The pass gate therefore follows supply ripple with a low and constant drive impedance. A beta multiplier with a start-up branch biases every block. A replica finger of the pass array feeds a current limit whose threshold is stepped in three bits for soft start. Four off fingers of the array sense its leakage and set a minimum load of about ten times that leakage, which is negligible at typical but keeps the pass gate below VIN where the lvt array leaks hot and fast. A SystemVerilog sequencer, run through ngspice d_cosim from a 1 MHz clock, releases the bias, then the OTA, then steps the limit, then raises READY.

The following diagram shows the blocks and the main signals.

```
 rail ──20 ohm──┬── VIN ──────────────────────────────────────────────────┐
          reservoir                                                       │
 VREF ──10k── INP ┐                                        ldo_pass* (switch, array, replica)
                 ldo_ota* ─ OUT ──┬── ldo_buffer* ─ GATE ───────────────┤        │
 FB ───────── INM ┘               │         ▲                          VOUT     SENSE
  ▲                           ldo_comp      │ CLAMP                      │        │
  │                         (Rz, Cc to VIN) └──── ldo_ilim ◄─────────────┼────────┘
 ldo_divider ◄── VSENSE ◄─────────────────────────────────────────────────┘── 50 pF MIM + load
 ldo_bias ──► IB_OTA, IB_BUF, IB_LIM
 ldo_por (VIN) ──► POR_N ─┐
 CLK 1 MHz, EN ───────────┴─► ldo_seq ──► EN_BIAS, EN_AMP, ILIM<2:0>, READY
```

The blocks marked with an asterisk are drawn (section 4). Every row runs on their extracted netlists.

## 2 Blocks and ports

Each analog block is one hand-written SPICE subcircuit in spice/, and ldo_core wires them. The following table lists the blocks and their ports.

| Block | Function | Ports |
|---|---|---|
| ldo_bias | beta multiplier (res_high_po) with start-up branch, opened by EN_BIAS low | VIN VSS EN_BIAS IB_OTA IB_BUF IB_LIM |
| ldo_ota | folded cascode, PMOS input, cascode mirror to VIN, output pulled to VIN when off | VIN VSS INP INM OUT IB EN |
| ldo_comp | Rz (res_high_po) in series with Cc (cap_mim_m3_1) from OUT to VIN | OUT VIN |
| ldo_buffer | pfet_01v8_lvt source follower, body tied to its source in its own n-well, pass-gate tie to VIN when off | VIN VSS IN GATE IB EN |
| ldo_pass | pfet_01v8 disconnect switch, pfet_01v8_lvt pass array of 5 um fingers, one replica finger, leakage-tracking minimum load | VIN VSS GATE VOUT SENSE EN |
| ldo_divider | res_high_po halves with cap_mim_m3_1 across each, opened by EN low | VSENSE FB VSS EN |
| ldo_ilim | replica current against a 3-bit threshold on a 1 pF integrating node, clamp on the OTA output | VIN VSS SENSE VOUT CLAMP ILIM0 ILIM1 ILIM2 IB EN |
| ldo_por | delay on VIN with a Schmitt trigger, holds the sequencer in reset while the rail rises | VIN VSS POR_N |
| ldo_core | wiring of the analog blocks above, with the VSENSE Kelvin pin | VIN VSS VOUT VSENSE VREF EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 |
| ldo_seq | wake-up sequencer in SystemVerilog | clk en por_n en_bias en_amp ilim[2:0] ready |

The ports differ from the architecture plan in three places. ldo_pass has a VSS pin for the inverter that drives its disconnect switch and for its leakage-tracking load. ldo_por is a block of its own, and ldo_seq has a por_n input, so that a rail rising with EN already high clears the sequencer just as EN low does.

## 3 Results

The figures of the following table come from `signoff run signoff/ldo.toml` (signoff 1.6c) on this revision, at the five corners of the configuration and over the reg bench's 30 fixed-seed mismatch samples at typical. ldo_ota, ldo_buffer and ldo_pass ran as their extracted netlists (capacitance only), and the other blocks as schematics with junction areas and estimated wire loads. ldo_core keeps its estimates of the wiring between blocks. The run ended SIGNOFF OPEN, with 22 of 30 rows met and the 8 rows of the model and the sequencer's bench and flow, which are not built yet, failing. No figure comes from a model.

The corners are the three locked ones and two of the project's own. The kit's sf and fs process files skew the lvt PMOS hardest, so they bound the output stage where ss and ff do not.

| Corner | Process | Rail | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.6 V | -20 C | high |
| fast_hot | ff | 1.95 V | 85 C | low |
| sf_cold | sf | 1.6 V | -20 C | high |
| fs_hot | fs | 1.95 V | 85 C | low |

The following table gives the worst value of each row over the corners and conditions, with where it fell. "Extracted" means the three drawn blocks ran from their layout.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_typical | 1.164 to 1.236 V | 1.2002 V | typical | extracted |
| function | 1.164 to 1.236 V | 1.1992 to 1.2003 V | sf_cold, fast_hot | extracted |
| regulation | at most 3 % | 0.095 % | fast_hot | extracted |
| regulation_mismatch | at most 3 % | 1.509 % | typical, sample 23 of 30 | extracted |
| psrr_to_100k | at least 20 dB | 23.07 dB | sf_cold, 500 uA, 1.6 V | extracted |
| psrr_1m | at least 10 dB | 11.98 dB | fs_hot, 500 uA, 1.6 V | extracted |
| psrr_1m_to_10m | at least 0 dB | 9.47 dB | fs_hot, 500 uA, 1.6 V | extracted |
| psrr_1m_stretch | at least 18 dB (stretch) | 11.98 dB, missed | fs_hot, 500 uA, 1.6 V | extracted |
| phase_margin | at least 50 deg | 53.95 deg | sf_cold, 500 uA, 1.95 V | extracted |
| undershoot | at most 150 mV | 107.1 mV | typical, 1.6 V | extracted |
| ready_time | at most 20 us | 15.21 us | every corner | extracted |
| ready_settled | at most 2 % | 0.0001 % | typical | extracted |
| wake_overshoot | at most 1.3 V | 1.2003 V | fast_hot | extracted |
| ground_current | at most 70 uA | 55.47 uA | typical, 1.8 V | extracted |
| powerdown_current | at most 10 uA | 0.938 uA | fast_hot | extracted |
| powerdown_current_stretch | at most 2 uA (stretch) | 0.938 uA | fast_hot | extracted |
| gate_headroom | at most 0.85 V | 0.809 V | slow_cold, 1.6 V | extracted |
| bias_startup | at most 3 us | 0.116 us | slow_cold | extracted |
| bias_current | at least 0.5 uA | 0.781 uA | sf_cold | extracted |
| limit_phase_margin | at least 45 deg | 64.5 deg | sf_cold, code 0 | extracted |
| limit_ringing | at most 10 mV | 0.0063 mV | slow_cold | extracted |
| pass_intrinsic_gain | at least 4 | 4.95 | fs_hot, 1.6 V | extracted |
| por_function | 1.164 to 1.236 V | 1.1992 to 1.2003 V | sf_cold, fast_hot | extracted |
| por_ready_settled | at most 2 % | 0.149 % | fast_hot, 50 us ramp | extracted |

The last five rows are the project's own, for the stability of the current-limit loop, the pass array's gm ro and a wake with EN tied to VIN as the rail rises. The swing bench reads gate_headroom where the specification means it: the pass gate when the OTA output is at its lowest point with at least half of the OTA's peak incremental gain, with the current-limit clamp held off by its own source. The same run printed a loop gain at 1 kHz of 65.1 dB at slow_cold, 500 uA, 1.6 V, and an OTA low end of 0.31 V there.

Each drawn block also has a configuration of its own (kind analog), with the three locked corners and one row on that block alone. `signoff run` on each ended SIGNOFF PASS on this revision, with zero errors in both DRC decks, an LVS match and the block's row met on its extracted netlist. The following table gives their rows.

| Configuration | Row | Limit | Figures at typical, slow_cold, fast_hot |
|---|---|---|---|
| ldo_ota | ota_dc_gain, OTA gain into the follower and compensation network | at least 40 dB | 56.8, 51.4, 55.2 dB |
| ldo_buffer | buffer_pole, follower pole driving the pass array at 0.5 mA | at least 80 MHz | 102.6, 121.4, 83.1 MHz |
| ldo_pass | pass_gm_ro, pass array gm ro at 0.5 mA, 1.6 V | at least 4 | 8.75, 9.94, 6.32 |

The corner crossings, the mismatch statistics at every corner and the OTA's saturation margins are recorded in the document Corners and mismatch in doc/, with the commands that made them.

Some behaviour lies outside the specified range and no row judges it. With `signoff sim` on this revision (extracted), the output at 1.95 V reads 1.2013 V with no load and 10 uA at fast_hot, and 1.2011 V and 1.2010 V at fs_hot, because the leakage-tracking load holds the pass above its leakage. At slow_cold and typical, where that load is negligible, the loop's phase margin at no load falls to 40 and 43 degrees (loop bench), and is 56 degrees or more from 10 uA up. The leakage-tracking load raises the ground current hot and fast: at 0.5 mA and 1.8 to 1.95 V the iq bench reads 305 uA at fast_hot, 560 uA at fs_hot and 93 uA at tt, 85 C (against 55 uA at typical), where no row applies.

## 4 Layout

ldo_ota, ldo_buffer and ldo_pass are drawn by hand with klayout.db shapes, one script a cell in layout/, on the device primitives of layout/draw.py. `make gds` writes build/gds/{cell}.gds from source. The picture below (made by doc/plot_layout.py, which says so) shows them side by side, from left to right ldo_ota, ldo_buffer and ldo_pass.

![Drawn core](doc/layout.png)

The following table lists the cells and how they are matched.

| Cell | Size | Matching and layout points |
|---|---|---|
| ldo_ota | 44.6 x 55 um | input pair ABBA in common centroid with dummies at both ends, in its own n-well tied to TAIL; mirror and folding sinks interdigitated ABBA with dummies; cascodes in matched pairs; OUT kept short |
| ldo_buffer | 17.3 x 19.1 um | follower in its own n-well tied to its source GATE, with dummies; current source and diode as one array with the diode at its centre |
| ldo_pass | 32.8 x 39.8 um | pass fingers in three rows of one orientation, replica finger at the centre, leakage-sense fingers at the row ends; switch in its own VIN well; straps sized for 2.5 mA |

The OTA output net OUT carries 4.1 fF of wiring inside ldo_ota and 2.2 fF inside ldo_buffer (extracted), against the 0.1 pF that the loop can spare. The core's estimate of 15 fF for the wiring between the two stays in ldo_core.

A planted layout fault (tests/faults/follower_in_vin_well.patch) joins the follower's n-well to the VIN well, and ldo_buffer's configuration requires LVS to refuse it.

## 5 Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, KLayout's Python module, GNU make, Python 3 with the packages of requirements.txt, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification and checks the drawn cells. Only a run whose last line reads SIGNOFF PASS is signed off.

The main job, the whole-circuit wake-up at the typical corner with the sequencer through d_cosim, is run by:

```
make wake
```

The project's tests are passed by:

```
make test
```

The following table lists the other make targets.

| Target | What it does |
|---|---|
| gds | draws the three cells into build/gds |
| signoff | `signoff run` on every configuration in signoff/ |
| margins | saturation margins of the OTA and follower at the five corners (schematic, since it reads device parameters) |
| mismatch | 30-sample mismatch of the reg bench at the five corners, with mean, sigma, three sigma and worst sample |
| crossings | reg, psrr, loop and step at the crossings of the ranges that no corner covers |

CI runs `bash .ci/run`, which builds the sequencer and the layouts from source, runs `signoff run` on each configuration in signoff/, prints the open items and then calls `make test`.

## 6 Open items

Every row, cell and fault of the specification that is not built or not met yet is listed in signoff/pending with its reason, and CI prints that list. The open items are the following:

- the Verilog-A model and its agreement row
- the sequencer's self-checking bench, reset test and stock-flow rows
- the planted faults in the circuits and the logic
- the datasheet
- the stretch row psrr_1m_stretch, missed at 11.98 dB
- the power-on reset's level detection

The power-on reset is a delay on VIN with no level detector. A rail that rises more slowly than the delay releases it early, at 1.42 V of rail for a 50 us ramp at typical. The porwake bench still met its rows with 50 us ramps because READY rises about 15 us after the release, when the ramp has ended. A much slower ramp would raise READY while the rail is still rising, and no bench runs one yet.

The design failures met so far, with their causes and fixes, are kept in the document Design failures, and the findings of the design reviews with the runs that cover them in the document Design review, both in doc/.
