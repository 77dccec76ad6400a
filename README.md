# Sensor Wake Regulator

## 1 Design

The sensor wake regulator is a capless low-dropout regulator hard macro in SKY130 (sky130A). It supplies 1.2 V at 50 uA to 0.5 mA to a pressure-sensor chip from a rectified RF rail of 1.6 to 1.95 V, over -20 to 85 C, with a 50 pF cap_mim_m3_1 load as its only output capacitance. Its main figure is supply rejection across the band of logic and rectifier ripple.

A folded-cascode OTA with a PMOS input pair compares the divided output with a 0.6 V reference. Its output, its compensation network and a PMOS source follower are all referenced to VIN, and the follower drives the gate of a pfet_01v8_lvt pass array at L = 0.35 um. The pass gate therefore follows supply ripple with a low and constant drive impedance. Three of the follower's 28 current-source fingers take their gate through a 110 kHz low pass, so above that corner they inject the rail ripple into the gate and move it about a tenth further than VIN. That cancels the ripple that the pass array's own output resistance passes to VOUT near dropout, and PSRR at 1 MHz rises from about 12 dB to 20 dB. A beta multiplier with a start-up branch biases every block. A replica finger of the pass array feeds a current limit whose threshold is stepped in three bits for soft start, and a release clamp beside it holds the output's slew when an overload ends. Four off fingers of the array sense its leakage and, with a 0.5 uA floor, set a minimum load of twenty times that sum, which keeps the pass gate below VIN where the lvt array leaks hot and fast. Half of the current limit's replica sink takes 1/64 of the pass current back out of it, so the minimum load fades as the real load rises and draws nothing at full load. A SystemVerilog sequencer, run through ngspice d_cosim from a 1 MHz clock, releases the bias, then the OTA, then steps the limit, then raises READY once a power-good comparator reports the rail high enough to regulate, about 1.52 V.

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
 ldo_bias ──► IB_OTA, IB_BUF, IB_LIM, IB_PG, IB_FF
 VIN ── ldo_raildiv ── ldo_pgood (against VREF) ──► PGOOD ─┐
 ldo_por (VIN) ──► POR_N ──────────────────────────────────┤
 CLK 1 MHz, EN ────────────────────────────────────────────┴─► ldo_seq ──► EN_BIAS, EN_AMP, ILIM<2:0>, READY
```

The blocks marked with an asterisk are drawn (section 4). Every row runs on their extracted netlists.

## 2 Blocks and ports

Each analog block is one hand-written SPICE subcircuit in spice/, and ldo_core wires them. The following table lists the blocks and their ports.

| Block | Function | Ports |
|---|---|---|
| ldo_bias | beta multiplier (res_high_po) with start-up branch, opened by EN_BIAS low | VIN VSS EN_BIAS IB_OTA IB_BUF IB_LIM IB_PG IB_FF |
| ldo_ota | folded cascode, PMOS input, cascode mirror to VIN, output pulled to VIN when off | VIN VSS INP INM OUT IB EN |
| ldo_comp | Rz (res_high_po) in series with Cc (cap_mim_m3_1) from OUT to VIN | OUT VIN |
| ldo_buffer | pfet_01v8_lvt source follower, body tied to its source in its own n-well, ripple injection into GATE above 110 kHz from three source fingers biased by IBF, pass-gate tie to VIN when off | VIN VSS IN GATE IB IBF EN |
| ldo_pass | pfet_01v8 disconnect switch, pfet_01v8_lvt pass array of 5 um fingers, one replica finger, minimum load that tracks its leakage, gated off by the replica current (REP) with a floor from the follower's mirror (IBB) | VIN VSS GATE VOUT SENSE EN REP IBB |
| ldo_divider | res_high_po halves with cap_mim_m3_1 across each, opened by EN low | VSENSE FB VSS EN |
| ldo_ilim | replica current against a 3-bit threshold on a 1 pF integrating node, clamp on the OTA output, release clamp that pulls the OTA output up when VOUT rises faster than about 1 V/us | VIN VSS SENSE VOUT CLAMP ILIM0 ILIM1 ILIM2 IB EN NREP |
| ldo_pgood | comparator of IN against VREF with its trip built into the pair's width ratio (1.35 to 1.70 % below VREF) and hysteresis | VIN VSS VREF IN IB EN PGOOD |
| ldo_raildiv | 7/18 divider of VIN for ldo_pgood's input, res_high_po units with capacitors in the inverse ratio, opened by EN low | VIN TAP VSS EN |
| ldo_por | delay on VIN with a Schmitt trigger, holds the sequencer in reset while the rail rises | VIN VSS POR_N |
| ldo_core | wiring of the analog blocks above, with the VSENSE Kelvin pin | VIN VSS VOUT VSENSE VREF EN_BIAS EN_AMP ILIM0 ILIM1 ILIM2 PGOOD |
| ldo_seq | wake-up sequencer in SystemVerilog | clk en por_n pgood en_bias en_amp ilim[2:0] ready |

The ports differ from the architecture plan in five places. ldo_buffer has IBF, the bias of its ripple-injection fingers' own diode. ldo_pass has a VSS pin for the inverter that drives its disconnect switch and for its leakage-tracking load, and REP and IBB for that load's gate and floor, with ldo_ilim's replica node brought out as NREP. ldo_por is a block of its own, and ldo_seq has a por_n input, so that a rail rising from zero with EN already high clears the sequencer just as EN low does. ldo_pgood is a block of its own, ldo_bias has a fourth sink for it and a fifth for the follower's ripple injection, and ldo_core and ldo_seq carry its PGOOD output, because READY waits for the rail to reach about 1.52 V, where the loop regulates at full load at every corner, so that a slow rail cannot end the wake in dropout. Its input is the rail through ldo_raildiv, and not FB, so that the loop's own offset cannot hold READY low.

## 3 Results

The figures of the following table come from `signoff run signoff/ldo.toml` (signoff 1.6c) on this revision, at the five corners of the configuration and over the 30 fixed-seed mismatch samples of the reg and pgood benches at typical and of the whole-macro wake at typical and sf_cold. ldo_ota, ldo_buffer and ldo_pass ran as their extracted netlists (capacitance only), and the other blocks as schematics with junction areas and estimated wire loads. ldo_core keeps its estimates of the wiring between blocks. The run ended SIGNOFF OPEN: every row of the specification is met, both stretch rows included, the four planted faults are caught, and one row of the project's own, input_current_no_load, is missed and stays on signoff/pending after three recorded attempts. The three block configurations ended SIGNOFF PASS. The datasheet (doc/datasheet.rst) gives the least, typical and greatest figure of every row.

The corners are the three locked ones and two of the project's own. The kit's sf and fs process files skew the lvt PMOS hardest, so they bound the output stage where ss and ff do not.

| Corner | Process | Rail | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.6 V | -20 C | high |
| fast_hot | ff | 1.95 V | 85 C | low |
| sf_cold | sf | 1.6 V | -20 C | high |
| fs_hot | fs | 1.95 V | 85 C | low |

The following table gives the worst value of each row over the corners and conditions, with where it fell. "Extracted" means that the three drawn blocks ran from their layout. "Model" marks the model's agreement with the extracted transistors, "Icarus" the sequencer's RTL and "flow" the sequencer routed by the stock flow.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_typical | 1.164 to 1.236 V | 1.2003 V | typical | extracted |
| function | 1.164 to 1.236 V | 1.1990 to 1.2011 V | sf_cold, fs_hot | extracted |
| regulation | at most 3 % | 0.737 % | fs_hot | extracted |
| regulation_mismatch | at most 3 % | 1.122 % | typical, sample 24 of 30 | extracted |
| psrr_to_100k | at least 20 dB | 24.34 dB | sf_cold, 500 uA, 1.6 V | extracted |
| psrr_1m | at least 10 dB | 20.16 dB | fast_hot, 500 uA, 1.6 V | extracted |
| psrr_1m_to_10m | at least 0 dB | 13.50 dB | slow_cold, 500 uA, 1.95 V | extracted |
| psrr_1m_stretch | at least 18 dB (stretch) | 20.16 dB | fast_hot, 500 uA, 1.6 V | extracted |
| phase_margin | at least 50 deg | 54.75 deg | sf_cold, 500 uA, 1.95 V | extracted |
| undershoot | at most 150 mV | 107.54 mV | typical, 1.6 V | extracted |
| ready_time | at most 20 us | 15.20 us | every corner | extracted |
| ready_settled | at most 2 % | 0.034 % | sf_cold | extracted |
| wake_overshoot | at most 1.3 V | 1.2011 V | fs_hot | extracted |
| ground_current | at most 70 uA | 58.94 uA | typical, 1.8 V | extracted |
| powerdown_current | at most 10 uA | 0.975 uA | fast_hot | extracted |
| powerdown_current_stretch | at most 2 uA (stretch) | 0.975 uA | fast_hot | extracted |
| gate_headroom | at most 0.85 V | 0.802 V | slow_cold, 1.6 V | extracted |
| bias_startup | at most 3 us | 0.114 us | slow_cold | extracted |
| bias_current | at least 0.5 uA | 0.781 uA | sf_cold | extracted |
| model_agreement | at most 3 dB | 0.256 dB | fs_hot, 500 uA | model against extracted |
| sequencer_bench | 0 failed checks | 0 | one run | Icarus |
| sequencer_reset | 0 unknown bits | 0 | one run | Icarus |
| flow_routed | 0 violations | 0 | one run | flow |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 1.411, 1.863 ns | slow, fast Liberty | flow |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.645, 0.172 ns | slow, fast Liberty | flow |
| model_agreement_1m_to_10m | at most 3 dB | 1.68 dB | fast_hot, 50 uA | model against extracted |
| model_agreement_off_fit | at most 3 dB | 2.10 dB | fast_hot, 50 uA card at 500 uA | model against extracted |
| model_fit_ota_supply | at most 30 % | 11.59 % | fs_hot, 500 uA | model fit |
| model_fit_pass_load | at most 8 % | 4.23 % | fs_hot, 50 uA | model fit |
| model_fit_pass_second_load | at most 6 % | 3.82 % | fast_hot, 50 uA | model fit |
| model_fit_pass_dropout | at most 12 % | 7.38 % | fs_hot, 500 uA | model fit |
| model_fit_switch | at most 0.5 % | 0.133 % | fs_hot, 500 uA | model fit |
| model_fit_pass_feed | at most 4 % | 3.47 % | fast_hot, 50 uA | model fit |
| model_fit_ota_knee | at most 25 % | 9.00 % | sf_cold, 500 uA | model fit |
| ground_current_all | at most 100 uA | 81.41 uA | fs_hot, 1.95 V | extracted |
| input_current_no_load | at most 100 uA | 159.77 uA, missed | fs_hot, 1.95 V (137.51 uA at fs_hot, 1.6 V, and 106.79 uA at fast_hot, 1.95 V) | extracted |
| output_light_load | 1.164 to 1.236 V | 1.2181 V | fs_hot | extracted |
| output_ten_ua | 1.164 to 1.236 V | 1.2151 V | fs_hot | extracted |
| phase_margin_light_load | at least 45 deg | 48.93 deg | typical, no load, 1.95 V | extracted |
| light_load_ringing | at most 10 mV | 0 mV | every corner | extracted |
| large_ripple_gap | at most 1 dB | 0.081 dB | sf_cold, 50 uA, 1.95 V | extracted |
| large_ripple_peak | at least 18 dB | 20.14 dB | fast_hot, 500 uA, 1.6 V | extracted |
| limit_phase_margin | at least 45 deg | 58.97 deg | sf_cold, code 0 | extracted |
| limit_ringing | at most 10 mV | 0.262 mV | sf_cold | extracted |
| pass_intrinsic_gain | at least 4 | 6.65 | fs_hot, 1.6 V | extracted |
| por_function | 1.164 to 1.236 V | 1.1990 to 1.2011 V | sf_cold, fs_hot | extracted |
| por_ready_settled | at most 2 % | 0.178 % | fast_hot, 50 us ramp | extracted |
| pgood_threshold | 1 to 2 % | 1.354 to 1.703 % | sf_cold, fs_hot | extracted |
| pgood_threshold_mismatch | 0.3 to 2.5 % | 0.766 to 2.069 % | typical, 30 samples | extracted |
| ready_time_mismatch | at most 20 us | 15.20 us | typical and sf_cold, every one of 30 samples | extracted |
| ready_settled_mismatch | at most 2 % | 0.057 % | sf_cold, sample 5 of 30 | extracted |
| sequencer_wrapper | 0 differing bits | 0 | one run | Icarus |
| flow_hold_fastest | at least 0 ns | 0.158 ns | fastest Liberty | flow |
| flow_slew_slow | at least 0 ns | 0.407 ns | slow Liberty | flow |
| flow_capacitance_slow | at least 0 pF | 0.0079 pF | slow Liberty | flow |
| flow_port_delay_cells | 0 cells | 0 | one run | flow |
| overload_release | at most 1.3 V | 1.2775 V | fs_hot, 50 uA, 100 ohm removed over 100 ns | extracted |

The rows from model_agreement_1m_to_10m on are the project's own: the model's agreement and fit, the ground and input current at every corner, the output and phase margin below the specified load, the gated load's own loop, a 50 mV ripple at 1 MHz against the AC figure, the stability of the current-limit loop, the pass array's gm ro, a wake with EN tied to VIN as the rail rises in 5 us to 1 ms, the power-good comparator's trip, the whole-macro wake over the mismatch run, the d_cosim wrapper's bit order, the hardened sequencer's electrical limits and the output's peak after an overload is released. The swing bench reads gate_headroom where the specification means it: the pass gate when the OTA output is at its lowest point with at least half of the OTA's peak incremental gain, with the current-limit clamp held off by its own source. At sf_cold, outside that row's corner, it reads 0.846 V.

The following table lists the planted faults of signoff/ldo.toml. Each is a patch under tests/cases/faults/ that signoff applies to a copy of the project, and each must fail its row there.

| Fault | Slip | Caught by |
|---|---|---|
| comp_cap_decade | compensation capacitor drawn 16 um square in place of 50 um, a decade low | phase_margin (11.9 to 33.8 degrees) |
| pgood_ratio_lost | power-good reference fingers drawn at the input fingers' width, so the trip moves to VREF | pgood_threshold (0.03 to 0.13 %) |
| ready_on_raw_pgood | sequencer leaves SETTLE on the raw PGOOD in place of its synchronised copy | sequencer_bench (2,313 failed checks) |
| ilim_reversed_in_wrapper | d_cosim wrapper packs ILIM<2:0> in reverse order | sequencer_wrapper (128 differing bits) |

The figures come from the signoff run, which applies each patch to a copy of this revision.

Each drawn block also has a configuration of its own (kind analog), with the three locked corners and rows on that block alone, each of which moves with the drawing except pass_gm_ro and ota_dc_gain. A bench that loads a neighbour loads it as drawn: ldo_buffer's configuration lists ldo_pass with its layout, and ldo_ota's lists ldo_buffer. `signoff run` on each ended SIGNOFF PASS on this revision, with zero errors in both DRC decks, an LVS match and every row met on the extracted netlists. The limits of the capacitance rows come from the follower's pole budget: its conductance at fast_hot, 0.168 mS, allows 0.334 pF on GATE for 80 MHz, of which 0.27 pF is the pass array's and 0.064 pF the follower block's. The following table gives their rows.

| Configuration | Row | Limit | Figures at typical, slow_cold, fast_hot |
|---|---|---|---|
| ldo_ota | ota_dc_gain, OTA gain into the drawn follower and the compensation network | at least 40 dB | 55.4, 50.5, 54.2 dB |
| ldo_ota | ota_second_pole, OTA pole at the FR folding node, output held | at least 80 MHz | 94.4, 103.4, 83.4 MHz |
| ldo_buffer | buffer_pole, follower pole driving the drawn pass array at 0.5 mA | at least 80 MHz | 95.9, 113.0, 80.8 MHz |
| ldo_buffer | buffer_gate_cap, the follower block's own capacitance on GATE | at most 0.064 pF | 0.0604, 0.0602, 0.0617 pF |
| ldo_pass | pass_gm_ro, pass array gm ro at 0.5 mA, 1.6 V | at least 4 | 8.76, 9.94, 7.19 |
| ldo_pass | pass_gate_cap, the pass array's capacitance on GATE at 0.5 mA | at most 0.27 pF | 0.241, 0.227, 0.260 pF |

The corner crossings, the mismatch statistics at every corner and the OTA's saturation margins are recorded in the document Corners and mismatch in doc/, with the commands that made them.

Some behaviour lies outside the specified range, and no row judges it. The same signoff run printed these figures. A load that falls from 0.5 mA to 50 uA within 1 us lifts the output by 94 mV (fs_hot) to 136 mV (typical, 1.6 V) (step bench). A step from no load to 0.5 mA and back in 1 us moves the output by up to 215 mV at the cold corners and typical and by 101 to 142 mV hot (lightstep bench). The gated minimum load stays on up to about 0.3 mA at fs_hot, so the ground current there is 151 uA at 50 uA (`make curves`).

The design aims of this revision beyond the rows were 20 dB of PSRR at 1 MHz, 55 degrees of phase margin and at most 120 mV of undershoot at every corner and crossing. At the five corners PSRR at 1 MHz (20.16 dB) and the undershoot (107.5 mV) meet them, and the phase margin reads 54.75 degrees at sf_cold. At the crossings of `make crossings`, run on the revision before the power-good comparator moved from FB to the rail and not rerun since, PSRR at 1 MHz read 19.90 dB, the phase margin 54.29 degrees and the undershoot 125.0 mV at worst; the document Corners and mismatch gives them.

The model, the spectra and the datasheet are described in section 5. The design failures met so far are kept in doc/failures.rst.

## 4 Layout

ldo_ota, ldo_buffer and ldo_pass are drawn by hand with klayout.db shapes, one script a cell in layout/, on the device primitives of layout/draw.py. `make gds` writes build/gds/{cell}.gds from source. The picture below (made by doc/plot_layout.py, which says so) shows them side by side, from left to right ldo_ota, ldo_buffer and ldo_pass.

![Drawn core](doc/layout.png)

The following table lists the cells and how they are matched.

| Cell | Size | Matching and layout points |
|---|---|---|
| ldo_ota | 44.6 x 58.1 um | input pair ABBA in common centroid with dummies at both ends, in its own n-well tied to TAIL; degeneration resistors in one array ABBABAAB with a dummy segment at each end; the pair's source and fold tracks of equal length in mirrored pairs (FL SL SR FR); mirror and folding sinks interdigitated ABBA with dummies; lvt NMOS cascodes each centred under its PMOS twin; OUT kept short |
| ldo_buffer | 49.3 x 35.6 um | current source, injection fingers and both diodes as one array of 32 units in three rows with end dummies, the middle row half a pitch over so that one injection finger sits at the centre and the other two three pitches either side, the diode pairs on the axis; GATE collected low in each row and in a column beside the array, clear of the IB straps, which lie under VIN; injection resistor folded in the array's VIN well and its four MOS capacitors beside it, away from GATE; follower in its own small n-well on GATE inside a substrate ring |
| ldo_pass | 32.8 x 33.2 um | pass fingers in three rows of one orientation, replica finger at the centre, leakage-sense fingers at the row ends; switch in its own VIN well; straps sized for 2.5 mA; minimum-load mirror in three rows round its diode, its gate device in the width bin of the current limit's replica sink |

The following table gives the wiring capacitance of the loop's two high-impedance nets, summed from the extracted netlists of this revision.

| Net | Inside ldo_ota | Inside ldo_buffer | Inside ldo_pass |
|---|---|---|---|
| OUT (IN of ldo_buffer) | 4.23 fF | 2.18 fF | |
| GATE | | 26.99 fF | 24.78 fF |

The loop can spare about 0.1 pF on OUT. GATE is budgeted by the follower's pole: at fast_hot the follower's conductance is 0.168 mS, so 80 MHz allows 0.334 pF on GATE in all, of which the drawn pass array takes 0.26 pF. The core's estimate of 15 fF for the wiring between the blocks stays in ldo_core.

layout/centroids.py (`make centroids`) extracts the devices of build/gds with KLayout, finds the matched groups by their nets (the OTA's input pair, degeneration resistors, folding sinks and mirror, and the pass array's replica finger against the array) and prints each group's centroid offset. It fails when an offset exceeds its bound (0.1 um, and half a finger pitch for the replica) or when a group cannot be found. Every offset of the drawn core is 0.000 um. The test suite runs it on the drawn core and on a planted fault, tests/cases/faults/ota_pair_aabb.patch, which draws the input pair AABB: that copy reads 10.28 um on the pair and fails, although it passes DRC and LVS.

A second planted layout fault (tests/cases/faults/follower_in_vin_well.patch) joins the follower's n-well to the VIN well, and ldo_buffer's configuration requires LVS to refuse it.

## 5 Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module, GNU make, Python 3 with the packages of requirements.txt, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification and checks the drawn cells. Only a run whose last line reads SIGNOFF PASS is signed off.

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
| model | compiles the Verilog-A model into build/model/ldo_model.osdi with OpenVAF |
| signoff | `signoff run` on every configuration in signoff/ |
| flow | the sequencer through the stock OpenROAD flow on sky130hd, with route violations, slack, slew and capacitance at the slow, fast and fastest Liberty corners |
| pinload | switching charge of the sequencer's outputs into the core at the five corners, behind the flow's output loads |
| curves | the datasheet's curves, from the curve benches of benches/curves.toml, plotted into doc/curves by doc/plot_curves.py |
| spectra | supply ripple from 1 kHz to 100 MHz and the rectifier's ripple shapes on the fitted model, recorded in doc/spectra.rst; writes nothing when a card of its fit run misses a row of the model bench |
| centroids | centroid offsets of the matched groups, read from build/gds |
| margins | saturation margins of the OTA and follower at the five corners (schematic, since it reads device parameters) |
| mismatch | 30-sample mismatch of the reg bench at the five corners, with mean, sigma, three sigma and worst sample |
| wake-mismatch | the whole-macro wake over the same 30 samples at the five corners, on a steady rail and with EN tied to VIN on rail ramps of 5 to 200 us |
| crossings | reg, psrr, loop and step at the crossings of the ranges that no corner covers |

Every target that runs a configuration builds the sequencer and the GDS first. Those that call signoff take `JOBS=N` to limit each call to N cores (`make mismatch JOBS=2`, for example).

The datasheet is doc/datasheet.rst. Its electrical table, doc/datasheet_table.rst, is written by doc/datasheet_table.py from the values of a `signoff run`.

The Verilog-A model (va/ldo_model.va) is fitted at each corner and load by the model bench (benches/model/run.py), which simulates the blocks through signoff's netlists, so the drawn blocks are their extracted netlists. It compares the fitted model with the transistors on PSRR at 1 MHz and from 1 to 10 MHz, at the other load and with the rail lowered to 1.30 and 1.25 V at the input pin, and prints the fit's own residuals. The ripple injection and the gated minimum load are in the model: the bench splits the follower's injection diode (IBF) and the minimum load's floor gate (IBB) as ports of their own, and reads the minimum load with no load current and along a 0 to 60 uA load sweep. The sequencer's self-checking testbench, reset test and wrapper test are in benches/seq/, and its stock-flow script in flow/.

CI runs `bash .ci/run`, which builds the sequencer, the layouts and the model from source, runs `signoff run` on each configuration in signoff/, prints the open items and then calls `make test`.

## 6 Open items

Every row, cell and fault of the specification that is not built or not met yet is listed in signoff/pending with its reason, and CI prints that list. Every part of the specification is built and every row of it is met, the stretch rows included. The list holds one row of the project's own, input_current_no_load: with no load the regulator draws 159.77 uA at fs_hot and 106.79 uA at fast_hot, 1.95 V, and 137.51 uA at fs_hot, 1.6 V, against 100 uA, because the minimum load that keeps the lvt array's gate off VIN must exceed the array's own leakage there. Three throttles of the follower's source met the current and lost the no-load phase margin; the document Design failures, section 22, gives the three attempts.

The blocks outside the drawn core (bias, compensation, divider, current limit, power-good, rail divider, power-on reset) are simulated as schematics with estimated wire loads, and the sequencer is hardened only as far as the stock flow's routed block.

The design failures met so far, with their causes and fixes, are kept in the document Design failures, and the findings of the design reviews with the runs that cover them in the document Design review, both in doc/.
