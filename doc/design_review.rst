Design review
=============

1. Scope
--------

The architecture plan was reviewed before any circuit existed, from the
specification and the plan alone. The findings are those of the document
Design Review of the Architecture Plan, section "Failing cases", numbered R1
to R10 as there. A second review of the plan, again by reading only, raised
two more cases (S1 and S2). The first circuit was then reviewed by
simulation (cases T1 to T9), and the completed specification once more
(cases U1 to U10). Before the output stage was redesigned for U2 and U3, its
plan was reviewed by simulation on its own (cases P1 to P7). The tables below
give the failing case, its severity, the fix or the reason for none, and the
bench that covers it.

The figures of sections 2 and 3 come from ``signoff run signoff/ldo.toml`` on
the first circuit, all schematic with estimated wire loads, at the typical,
slow_cold and fast_hot corners and over its 30-sample fixed-seed mismatch
run. Those of section 4 come from the same command on the revision that added
the power-good, the release clamp and the new limit threshold, at five corners, with ldo_ota,
ldo_buffer and ldo_pass extracted. Those of sections 5 and 6 come from
``signoff sim signoff/ldo.toml`` on the revision with the ripple injection
and the gated minimum load, at five corners with the three drawn blocks
extracted, unless another run is named. The README gives the current figure
of every row.

2. Findings of the first review
-------------------------------

The following table lists the ten findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - R1
     - Crossover at 0.5 mA of 11 to 14 MHz leaves 15 degrees or less of
       phase margin and lets PSRR dip near 10 MHz.
     - fails phase margin
     - gm1 Rz set from the simulated pass gm. Crossover 5.9 to 7.1 MHz at
       500 uA, 1.0 to 1.5 MHz at 50 uA.
     - loop bench at 50, 150 and 500 uA, both rails, every corner, printing
       crossover and gain margin. Least phase margin 64.75 degrees
       (fast_hot, 50 uA, 1.95 V), least gain margin 11.87 dB.
   * - R2
     - The FB node's pole with the pair and divider capacitance, and VIN
       ripple coupled into FB through the pair's n-well.
     - fails phase margin and the 18 dB stretch row
     - cap_mim_m3_1 across each divider half in the divider's ratio. The
       input pair has its own n-well tied to its common source.
     - loop bench prints the FB to VSENSE ratio, 0.470 to 0.488 at
       crossover. psrr bench at 1 MHz: 12.91 dB worst (fast_hot, 500 uA,
       1.6 V) meets the 10 dB row and misses the 18 dB stretch row, which
       is listed as open.
   * - R3
     - The OTA output must travel about 1.2 V through Cc after EN_AMP, so
       the pass first conducts after READY at slow_cold.
     - fails ready settled
     - Degenerated input pair, Cc 5 pF, Rz about 66 kohm.
     - wake bench prints the travel time, 2.27 us at slow_cold. Error at
       READY 0% at every corner.
   * - R4
     - The step starts at the light-load pass gm, so the undershoot reaches
       157 to 192 mV.
     - fails undershoot
     - The values of R3. The first cut with ideal bias still missed at
       fast_hot (Design failures, section 7).
     - step bench at both rails, every corner. 137.92 mV worst (fast_hot,
       1.95 V) against the 150 mV limit.
   * - R5
     - The lvt pass array leaks about 29 uA in power-down at fast_hot.
     - fails power-down current
     - pfet_01v8 disconnect switch in series at the pass and replica
       source, follower drain opened, every other lvt path stacked.
     - pd bench at fast_hot. 0.1098 uA against the 10 uA limit and the
       2 uA stretch row.
   * - R6
     - A threshold of 0.73 V at slow_cold would break the 0.85 V gate
       headroom.
     - rejected
     - None. The kit model gives about 0.54 V.
     - swing bench at slow_cold, the first output-stage run. Gate reaches
       0.697 V at 1.6 V, slow_cold.
   * - R7
     - At 50 uA, fast_hot, 1.95 V the OTA cannot shut the pass, so the
       output rises.
     - risks regulation
     - Least pass width that meets slow_cold, low-voltage cascode load.
     - swing bench prints the pass current at the highest OTA output,
       15.06 uA at fast_hot, 1.95 V. reg bench worst error 0.421%.
   * - R8
     - The pass gm ro of 4 to 15 near the dropout edge cuts PSRR at
       100 kHz to about 19 dB.
     - risks PSRR to 100 kHz
     - Zero raised to about 0.48 MHz (Design failures, section 1).
     - passgain bench, gm ro 7.51 (fast_hot), 8.77 (typical), 9.94
       (slow_cold) at 0.5 mA, 1.6 V, held by the project's row at 4 or
       more. psrr bench worst to 100 kHz 23.59 dB (slow_cold, 500 uA,
       1.6 V).
   * - R9
     - A narrow replica sits in another model bin, so the top limit code
       trips near the load at slow_cold.
     - fails regulation and function
     - The replica is one finger of the array's own size beside it.
     - wake bench prints the lowest code that regulates, code 2 at every
       corner. ilim_loop bench prints the limit at code 0 (0.236 to
       0.284 mA) and code 7 (1.445 to 2.357 mA).
   * - R10
     - A proportional clamp cannot both hold the limit and keep its loop
       stable.
     - risks wake overshoot and ready settled
     - Replica current less threshold charges an integrating node of about
       1 pF that drives the clamp.
     - limhold bench holds code 0 with the output low. Ringing under
       0.001 mV, held by the project's limit_ringing row.

3. Cases of the second review
-----------------------------

The following table lists the two cases of the second review and what the
simulations showed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - S1
     - The limit loop cannot cross over at 1 to 3 MHz with an ordinary
       clamp device, and no bench showed its stability.
     - risks wake overshoot
     - Integrating capacitor cut to about 1 pF and clamp sized with it.
       Crossover 0.62 to 2.07 MHz at codes 0 and 7.
     - ilim_loop bench, Tian's method with the limit active at codes 0 and
       7, every corner. Least phase margin 68.09 degrees (slow_cold,
       code 0), least gain margin 20.32 dB, held by the project's
       limit_phase_margin row at 45 degrees or more.
   * - S2
     - With EN tied to VIN the sequencer's flops power up in arbitrary
       states and may raise READY at once.
     - fails ready settled
     - ldo_por, a delay on VIN that holds the sequencer in reset (por_n)
       just as EN low does. It has no level detector, so a slow rail
       releases it early (1.42 V for a 50 us ramp at typical). That part
       stays open as por_level in the pending list.
     - porwake bench, EN tied to VIN, rail ramps of 5 and 50 us. Output
       1.1981 to 1.2022 V and error at READY at most 0.172%, held by the
       project's por_function and por_ready_settled rows.

4. Cases of the review of the first circuit
-------------------------------------------

The first circuit was reviewed by simulation outside the three locked
corners, in the document Design Review of the Architecture Plan, section
"Review of the First Circuit". The following table lists its nine cases. Its
figures come from ``signoff run signoff/ldo.toml`` on the revision that added
the power-good, the release clamp and the new limit threshold, with ldo_ota, ldo_buffer and ldo_pass as
extracted netlists, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - T1
     - OTA low end. At slow_cold the folding sinks sat at their saturation
       voltage and the loop gain at 1 kHz fell to 51 dB. At sf_cold the NMOS
       cascode went into triode and psrr_to_100k fell to 7.5 dB. The
       follower's Vsg was 0.646 V against 0.55 V.
     - fails PSRR at a kit process corner
     - Follower at L 0.35 um, three fingers (Vsg 0.54 V at slow_cold).
       Wider folding sinks, VCN re-set (Design failures, sections 9 and 11).
       sf_cold is a corner of the configuration.
     - Every row holds at sf_cold: psrr_to_100k 23.07 dB there, the worst
       of all corners. Loop gain at 1 kHz 65.1 dB at slow_cold, 500 uA,
       1.6 V (loop bench). Saturation margins at least 56 mV (make margins).
   * - T2
     - OTA and follower high end. At fs_hot, 50 uA the pass leaked past
       the load, the output read 3.6 % high, psrr_to_100k 16.6 dB and the
       undershoot 236 mV.
     - fails regulation, PSRR and undershoot at a kit process corner
     - Leakage-tracking minimum load in ldo_pass, regular-threshold OTA
       mirror with lvt cascodes, VCP re-set (Design failures, sections 10 and
       11). fs_hot is a corner of the configuration.
     - Every row holds at fs_hot: regulation 0.094 %, psrr_to_100k at
       50 uA 29 dB or more, undershoot 47 to 55 mV. The reg bench at 50 uA
       is part of the regulation row.
   * - T3
     - The swing bench read the gate where the OTA had no gain left, or
       where the current-limit clamp held it.
     - fails gate headroom, measured wrongly
     - The bench reads the gate at the lowest OTA output with half its peak
       incremental gain, with the clamp output held by its own source. The
       design was then brought within the row.
     - gate_headroom 0.809 V at slow_cold, 1.6 V (OTA low end 0.31 V).
   * - T4
     - Power-on reset released early on a 200 us rail ramp, READY with the
       output 28 % low.
     - fails ready settled
     - A power-good comparator (ldo_pgood) on FB against VREF, tripping
       1.4 to 1.8 % below VREF with 7 to 8 mV of hysteresis. The sequencer
       waits in SETTLE until PGOOD has passed two flops (Design failures,
       sections 15 to 17). The reset itself stays a delay on VIN.
     - porwake bench with 5 us, 50 us, 200 us and 1 ms ramps at every
       corner: error at READY at most 1.232 % (fast_hot, 1 ms), held by
       por_ready_settled. pgood_threshold and pgood_threshold_mismatch hold
       the trip. ``signoff run signoff/ldo.toml`` on the revision that added
       the power-good.
   * - T5
     - Overload release lifts the output to 1.33 to 1.58 V.
     - risks the load's supply
     - Threshold unit cut from 0.8 to 0.6 uA, so the top limit is 1.23 to
       1.93 mA (it cannot be lower, Design failures, section 19). A release
       clamp in ldo_ilim pulls the OTA output up when VOUT rises faster than
       about 1 V/us (Design failures, section 18).
     - overload bench, 100 ohm for 20 us at code 7, then released, at 50 uA
       and 0.5 mA: peak at most 1.268 V (fs_hot, 50 uA), held by the
       project's overload_release row. limit_phase_margin 59.80 degrees and
       limit_ringing 0.017 mV still met, same run.
   * - T6
     - At no load the output floated to 1.70 V at fast_hot, 1.95 V.
     - outside the specified range
     - Fixed with T2: the leakage-tracking load holds the pass above its
       own leakage.
     - lightload bench with ``signoff sim``: 1.2013 V at 0 and 10 uA,
       fast_hot, 1.95 V. The README states the no-load phase margin.
   * - T7
     - Output error sigma 0.82 %, so three sigma plus the systematic error
       was 2.9 % of the 3 % row.
     - thin margin on regulation mismatch
     - Mirror area five times larger, sinks three times, each finger drawing
       its own mismatch.
     - make mismatch, recorded in the document Corners and mismatch. The
       locked regulation_mismatch row reads 1.509 %.
   * - T8
     - Capacitance on OUT costs undershoot, PSRR and phase margin once
       drawn.
     - risks undershoot, psrr_1m and phase margin
     - OUT kept short in the drawn OTA and follower.
     - OUT wiring extracted at 4.1 fF in ldo_ota and 2.2 fF in ldo_buffer.
       Every row runs on the extracted blocks: undershoot 108.96 mV,
       psrr_1m 11.84 dB, phase margin 53.21 degrees at worst.
   * - T9
     - PSRR at 1 MHz is the loop's return difference, so the 18 dB
       stretch row is out of reach of better gate tracking alone.
     - misses the stretch row
     - None in this round.
     - psrr_1m_stretch 11.84 dB at fs_hot, 500 uA, 1.6 V, listed as open.

5. Cases of the review of the output-stage plan
-----------------------------------------------

The plan for U2 and U3 (ripple injection into the follower's source and a
minimum load that acts only at light load, with a throttle on the follower's
source at first) was reviewed by simulation before it was built, on an early
schematic of each part with ideal sources where a part was missing. The
following table lists its seven cases.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - P1
     - The injection fingers' low pass (about 300 kohm) hung on the
       follower's own bias diode, so that diode node, and with it the
       follower's current, moved near the low pass's corner.
     - risks PSRR below 100 kHz and the follower's bias
     - The injection fingers have a diode of their own (XMDF), fed from a
       fifth sink of ldo_bias (IB_FF), with its own power-down pull-up
       (Design failures, section 21).
     - psrr bench: psrr_to_100k 24.37 dB at worst (sf_cold, 500 uA,
       1.6 V).
   * - P2
     - A throttle that cut the follower's source at light load left the
       disconnect switch saturated at full load hot, and the phase margin
       fell to 29.6 degrees at fs_hot. A unity-gain shift of the gate drive
       needs at least 0.5 V of Vsg change to both cut the source at no load
       and hold the switch in triode at full load, and 0.33 V is available.
     - fails phase margin
     - The throttle was dropped and the switch's gate is back on its
       enable. Three throttles were tried and each lost the loop (Design
       failures, section 22). The minimum load is gated by the pass
       current instead.
     - phase_margin 54.14 degrees at worst (sf_cold, 500 uA, 1.95 V).
   * - P3
     - With the throttle, the output rose to 1.3995 V after an overload was
       released.
     - fails overload_release
     - Fixed with P2.
     - overload bench: release peak 1.2941 V at worst (fs_hot, 50 uA).
   * - P4
     - With a minimum load that vanished at light load, the no-load phase
       margin was 30.6 to 40 degrees. The loop needs about 15 uA of pass
       current at no load.
     - fails the 45-degree light-load aim
     - The gated load keeps a floor of twenty times the sense fingers'
       leakage plus 0.5 uA, less 1/64 of the pass current, and a ratio of
       20 rather than 80 keeps its own loop gain low (Design failures,
       section 23).
     - phase_margin_light_load 47.61 degrees at worst (typical, no load,
       1.95 V); light_load_ringing 0 mV after 10 uA steps from and to no
       load (lightstep bench).
   * - P5
     - A fixed injection gain sized without the new minimum load misses the
       20 dB aim at 1 MHz where the best gain is highest (0.5 mA, 1.6 V).
     - misses the 20 dB aim
     - Injection sized with the gated load in place: three of the 28 source
       fingers. Four over-cancel at 50 uA, 1.95 V.
     - psrr_1m_stretch 20.06 dB at worst (fast_hot, 500 uA, 1.6 V).
   * - P6
     - With the switch's gate on the throttle node, the switch dropped 21 to
       24 mV at slow_cold and full load, over its 20 mV budget.
     - breaks the headroom budget
     - Fixed with P2: the switch's gate is on its enable again.
     - gate_headroom 0.846 V at worst (sf_cold, 1.6 V).
   * - P7
     - A step from no load to 0.5 mA undershot by 290 mV hot with the
       throttle.
     - outside the specified range, none against a row
     - Fixed with P2 for the hot corners. The datasheet states the step
       from no load.
     - lightstep bench, 0 to 0.5 mA and back in 1 us: 199 to 215 mV down
       and up to 217 mV up at typical, slow_cold and sf_cold, 103 to
       143 mV at fast_hot and fs_hot.

6. Cases of the review of the completed specification
-----------------------------------------------------

The completed specification, signed off at five corners with the core
extracted, was reviewed by simulation in the document Design Review of the
Architecture Plan, section "Review of the Completed Specification". The
following table lists its ten cases.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - U1
     - ``make wake`` failed on a fresh clone: it built the sequencer but not
       the GDS that signoff needs for the drawn blocks.
     - the first command a user runs fails
     - Every make target that runs a configuration builds the sequencer and
       the GDS first, and the signoff targets take JOBS.
     - ``make wake`` in the fresh clone of .ci/run's check, with an empty
       HOME.
   * - U2
     - The always-on leakage load drew ten times the array's leakage at
       every load: ground current at 0.5 mA of 308 uA at fast_hot and 564 uA
       at fs_hot, and 293 uA of input current at no load at fast_hot.
     - a product fault, no row
     - A minimum load gated off by the pass current through half of the
       current limit's replica sink, twenty times the sense fingers'
       leakage plus a 0.5 uA floor. New rows ground_current_all,
       input_current_no_load, output_light_load, output_ten_ua and
       phase_margin_light_load.
     - ground_current_all 79.90 uA at worst (fs_hot, 1.95 V). The no-load
       input current reads 158.25 uA at fs_hot and 105.31 uA at fast_hot,
       1.95 V, over its 100 uA row, which stays open with three recorded
       attempts (Design failures, section 22). Output with no load 1.2001 to
       1.2181 V. At 50 uA hot and fast the OTA output now reaches its
       ceiling, with the rows still met (Corners and mismatch, section 2).
   * - U3
     - PSRR at 1 MHz 11.8 to 14.7 dB at every corner against the 18 dB
       stretch row.
     - misses psrr_1m_stretch
     - Feed-forward ripple cancellation: three of the follower's source
       fingers take their gate through a 110 kHz low pass and inject the
       rail ripple into GATE. Its gain is fixed, about a tenth of the
       ripple, and not a replica of the array's 1/(gm ro); it reaches the
       20 dB aim with little to spare.
     - psrr_1m_stretch 20.06 dB at worst (fast_hot, 500 uA, 1.6 V); a 50 mV
       ripple at 1 MHz gives the AC figure within 0.08 dB at its
       fundamental and 20.03 dB peak to peak (ripple bench). Phase margin
       54.14 degrees at worst, 0.9 degrees under the 55-degree aim.
   * - U4
     - buffer_pole was judged with the pass array's schematic, and read
       77.4 MHz at fast_hot with the pass array drawn. GATE crossed every
       gate of the current-source mirror (7.1 fF to IB).
     - fails a block row once judged as drawn
     - ldo_pass listed with its layout in ldo_buffer's configuration; GATE
       routed clear of the IB straps, a smaller follower well (Design
       failures, section 26).
     - ``signoff run signoff/ldo_buffer.toml``: buffer_pole 80.8 MHz at
       fast_hot; GATE to IB 4.37 fF.
   * - U5
     - pass_gm_ro and ota_dc_gain hardly move with the layout.
     - the block rows guard little
     - New rows that read the drawing: pass_gate_cap (ldo_pass),
       buffer_gate_cap (ldo_buffer) and ota_second_pole (ldo_ota), each with
       its limit from the follower's or the loop's pole budget. The OTA's
       folding node first missed its 80 MHz and was redesigned (Design
       failures, section 25).
     - ``signoff run`` on the block configurations: pass_gate_cap 0.260 pF
       (at most 0.27), buffer_gate_cap 0.0617 pF (at most 0.064),
       ota_second_pole 83.4 MHz (at least 80), each at fast_hot.
   * - U6
     - Degeneration resistors 37 um apart, uneven routing into the pair,
       no ring at the follower's well, and a layout fault that only LVS can
       catch.
     - offset and matching slips go unseen
     - Degeneration in one common-centroid array, the pair's source and
       fold tracks of equal length in mirrored pairs, a substrate ring round
       the follower's well, and layout/centroids.py with the planted
       ota_pair_aabb fault. The INM and INP routing was not changed.
     - ``make centroids``: every offset 0.000 um (the old layout read
       36.99 um on the resistors); the planted AABB pair reads 10.28 um and
       fails. FL and FR carry 20.51 and 19.41 fF, INM and INP still 10.99
       and 8.32 fF.
   * - U7
     - The model carried no dropout, its agreement row could not see the
       supply path, and the spectra were written from failed fits.
     - the model misses a quantity of the specification
     - Dropout from a triode law with the OTA and gate floors, agreement
       from 1 to 10 MHz and off the fit, the fit's residuals with limits,
       spectra only from a passing fit, and the new output stage in the
       model.
     - model bench rows in the README's results.
   * - U8
     - The wrapper's bit order and the asynchronous inputs' timing were
       unguarded.
     - the wrapper and timing constraints are unguarded
     - sequencer_wrapper row with the planted ilim_reversed_in_wrapper
       fault, false hold paths and a 2 ns bound on EN, POR_N and PGOOD,
       hold at ff_n40C_1v95, output loads from the pinload bench.
     - seq and flow benches, figures in the README.
   * - U9
     - Test inputs written here sat inline in tests/*.py and the fault
       patches in tests/faults/.
     - breaks a rule of the specification
     - Moved to tests/cases/.
     - tests.
   * - U10
     - A load release from 0.5 mA to 50 uA in 1 us lifts the output by
       about 135 mV, and no row judges it.
     - none against a row
     - Held, not bettered: the new output stage does not act on a release.
       Stated in the datasheet.
     - step bench release case: 136.9 mV at worst (typical, 1.6 V), 94 to
       109 mV hot.

7. Cases found after sign-off
-----------------------------

The following table lists the cases found in the signed-off design since the
review of the completed specification.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with its figure
   * - V1
     - Sample 24's loop settles FB below its power-good trip, so READY
       never rises.
     - fails ready_time over mismatch
     - Power-good watches the rail through a 7/18 divider.
     - wake_mismatch rows: READY at 15.20 us, 0.057 % at worst.
   * - V2
     - The overload-release and power-on-reset claims held only for a
       100 ns release and a rail rising from zero.
     - claims overstated
     - Conditions stated. EN must be low through a rail dropout.
     - overload bench, 1.2941 V; porwake bench.
