Sensor Wake Regulator
=====================

Capless 1.2 V low-dropout regulator for a rectified RF supply, SKY130
---------------------------------------------------------------------

1. Description
--------------

The sensor wake regulator is a low-dropout regulator hard macro in SKY130
(sky130A). It supplies 1.2 V at 50 uA to 0.5 mA to the core of a pressure-sensor
chip from the rectified rail of an RF power link, 1.6 to 1.95 V, over -20 to
85 C. Its only output capacitance is a 50 pF cap_mim_m3_1 on the chip, and its
main figure is the rejection of rail ripple across the band where the sensor's
logic and the rectifier put it.

On the sensor chip the macro sits between the rectifier's reservoir and the
sensor's core supply. The rectifier drives the VIN pin through its own source
impedance (20 ohm with 50 pF of reservoir in every bench), a reference of
0.6 V enters at VREF, and the chip's 1 MHz clock and an enable come from the
wake-up logic. READY tells that logic when the output can be loaded.

A folded-cascode OTA compares the divided output with VREF. Its output, its
compensation network and a PMOS source follower are referenced to VIN, and the
follower drives the gate of a pfet_01v8_lvt pass array, so the pass gate
follows rail ripple with a low and constant drive impedance. Above 110 kHz
three of the follower's current-source fingers inject the ripple into the
gate, so the gate moves about a tenth further than VIN and cancels what the
pass array's own output resistance lets through. A minimum load inside the
pass block keeps the lvt array's gate below VIN when it leaks hot and fast,
and is switched off by the pass current as the real load rises. A beta
multiplier biases every block. A replica finger of the pass array feeds a current limit
stepped in three bits for soft start, and a release clamp holds the output's
slew when an overload ends. A power-good comparator on the feedback node and a
SystemVerilog sequencer on the 1 MHz clock bring the regulator up in order and
raise READY once the output is within its band.

2. Pins
-------

The following table lists the macro's pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - VIN
     - supply
     - rectified rail, 1.6 to 1.95 V, referred to VSS
   * - VSS
     - ground
     - ground of every block and of the sequencer
   * - VOUT
     - output
     - regulated 1.2 V, 50 uA to 0.5 mA, with 50 pF cap_mim_m3_1 to VSS
   * - VSENSE
     - input
     - Kelvin sense of VOUT at the load, tied to VOUT at the load's
       supply point
   * - VREF
     - analog input
     - 0.6 V reference, high impedance (the benches drive it through
       10 kohm)
   * - EN
     - digital input
     - enable, active high, on the VIN domain; low is power-down
   * - CLK
     - digital input
     - 1 MHz clock of the sequencer, on the VIN domain
   * - READY
     - digital output
     - high once the wake sequence has ended and the output is within
       1.4 to 1.8 % of its set value; low in power-down; at most 50 fF of
       load

Inside the macro the sequencer drives EN_BIAS, EN_AMP and ILIM<2:0> of the
analog core, the power-on reset drives POR_N, and the power-good comparator
drives PGOOD back into the sequencer. None of these leaves the macro.

3. Operating conditions
-----------------------

The following table gives the range over which every row of section 4 holds.
The macro was simulated at no supply above 1.95 V and no temperature outside
-20 to 85 C, so no absolute rating beyond that range is given. The
devices are the kit's 1.8 V pfet_01v8, pfet_01v8_lvt and nfet_01v8.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Input rail VIN
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Load current
     - 0.05
     -
     - 0.5
     - mA
   * - Load capacitance (cap_mim_m3_1)
     -
     - 50
     -
     - pF
   * - Reference VREF
     -
     - 0.6
     -
     - V
   * - Clock CLK
     -
     - 1
     -
     - MHz
   * - Rail source impedance, reservoir
     -
     - 20, 50
     -
     - ohm, pF

Every row is signed off at five corners. Three are locked by the
specification, and sf_cold and fs_hot use the kit's sf and fs process files,
which skew the lvt PMOS hardest and so bound the output stage. The following
table lists them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.6 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.95 V
     - 85 C
     - low
   * - sf_cold
     - sf
     - 1.6 V
     - -20 C
     - high
   * - fs_hot
     - fs
     - 1.95 V
     - 85 C
     - low

4. Electrical characteristics
-----------------------------

The following table gives every row of the specification and of the project,
with the least, typical and greatest figure over the corners, loads and rails
that the row names. Its figures come from ``signoff run signoff/ldo.toml`` on
this revision. "Extracted core" means that ldo_ota, ldo_buffer and ldo_pass ran
as netlists extracted from their layout (capacitance only), and the other
blocks as schematics with junction areas and estimated wire loads. The
typical column is the worst figure at the typical corner. Stretch rows gate
nothing.

.. include:: datasheet_table.rst

The following figures are printed by the same benches, and no row judges
them. They come from ``signoff sim signoff/ldo.toml`` on this revision with
the drawn blocks extracted, and the ground current at 50 uA from ``make
curves``.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Value
     - Bench
   * - Power-good trip below VREF, FB rising
     - 1.42 % (sf_cold) to 1.80 % (fs_hot)
     - pgood
   * - Power-good release below VREF, FB falling
     - 2.61 % (slow_cold) to 3.09 % (fs_hot)
     - pgood
   * - Power-good hysteresis at FB
     - 6.9 to 8.4 mV
     - pgood
   * - Top limit during a 100 ohm overload, into the load
     - 1.23 mA (sf_cold) to 2.20 mA (fs_hot)
     - overload
   * - Rail at which the power-on reset releases, 1 ms ramp
     - 0.98 V (fast_hot) to 1.14 V (sf_cold)
     - porwake
   * - Rail when READY rises, 1 ms ramp
     - 1.25 V (fast_hot) to 1.47 V (sf_cold)
     - porwake
   * - Ground current at 50 uA, 85 C, fs_hot
     - 149 uA
     - iq_curve
   * - Output rise on a load release, 0.5 mA to 50 uA in 1 us
     - 94 mV (fs_hot) to 137 mV (typical)
     - step
   * - Output excursion for a step from no load to 0.5 mA and back in 1 us
     - 199 to 217 mV cold and at typical, 103 to 143 mV hot
     - lightstep

The power-on reset's own supply current is 33 pA, as measured by the review
of the first circuit on the same block, so it takes no share of the ground
current or of the power-down current. The power-good comparator and the
release clamp run only while EN_BIAS is high. Together they raised the
ground current at typical from 55.5 to 57.9 uA, which the ground-current row
includes.

5. Typical curves
-----------------

The curves are made by ``make curves``, which runs the curve benches of
benches/curves.toml under ``signoff sim`` on the extracted core and plots them
with doc/plot_curves.py. Each corner runs at its own rail.

Supply rejection is referred to the VIN pin, at both loads and at both ends of
the rail (1.6 V at slow_cold, 1.95 V at fast_hot). The sharp peak near 11 MHz
is a null of the output's response and gives no margin.

.. image:: curves/psrr.png
   :width: 90%

The loop gain is measured by Tian's method at typical, 1.8 V. The phase margin
is 69.0 degrees at 50 uA (crossover 1.52 MHz) and 58.9 degrees at 0.5 mA
(crossover 6.14 MHz).

.. image:: curves/loop.png
   :width: 90%

The load steps from 50 uA to 0.5 mA and back with 1 us edges. The undershoot
is 107.6 mV at typical and slow_cold and 54.9 mV at fast_hot. On the way back
the output overshoots by 134.7 mV at typical and 136.4 mV at slow_cold, to
about 1.335 V.

.. image:: curves/step.png
   :width: 90%

The wake-up sequence runs at typical with a 2.4 kohm load (0.5 mA).

.. image:: curves/wake.png
   :width: 90%

The power-down input current is taken at the fast process, 1.95 V, with the
output held at 0 V. It is 0.975 uA at 85 C and 3.2 nA at -20 C.

.. image:: curves/pd_temperature.png
   :width: 90%

6. Wake sequence and timing
---------------------------

The sequencer counts the 1 MHz clock from the moment EN and POR_N are both
high. EN low, or POR_N low while the rail rises, clears every output at once,
with or without the clock. The following table gives the sequence.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Phase
     - Outputs
     - Cycles
     - Ends at
   * - OFF
     - all low, pass gate tied to VIN, divider and bias open
     - while EN is low
     - EN high
   * - SYNC
     - two-flop synchroniser on EN and POR_N
     - 1 to 2
     - EN_BIAS high
   * - BIAS
     - EN_BIAS
     - 3
     -
   * - AMP
     - EN_AMP, ILIM = 0
     - 2
     -
   * - RAMP
     - ILIM = 1 to 7, one code a cycle
     - 7
     -
   * - SETTLE
     - ILIM = 7
     - at least 2, then until PGOOD has passed two flops
     -
   * - DONE
     - READY
     - until EN falls
     - 15.2 us after EN with PGOOD already high

PGOOD is asynchronous to the clock and passes its own two-flop synchroniser.
READY rises 2 to 3 us after PGOOD when PGOOD comes late, and stays high if
PGOOD falls after DONE. The sequencer's self-checking testbench in Icarus
compares it cycle by cycle with a reference model written in the bench, and a
second run starting without any initial value checks that no output bit is
unknown after reset (seq bench). A third run drives the d_cosim wrapper
through the node order of its deck beside the RTL and compares every output
bit by name over four wakes. The sequencer is hardened on sky130hd by the
stock OpenROAD flow at the slow (ss, -40 C, 1.60 V), fast (ff, 100 C,
1.95 V) and fastest (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate
(flow bench). The kit has no Liberty between those temperatures and VIN, so
the nearest views outside the range bound it. EN, POR_N and PGOOD have no
hold check and a 2 ns bound to their synchronisers. Each output is loaded
with the switching charge of the gates it drives plus an estimate of its
route, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Output
     - Gates
     - Load
     - Route estimate
   * - EN_BIAS
     - 20.8 fF
     - 61 fF
     - 200 um to ldo_bias, ldo_divider and ldo_pgood
   * - EN_AMP
     - 60.2 fF
     - 111 fF
     - 250 um to ldo_ota, ldo_buffer, ldo_pass and ldo_ilim
   * - ILIM0 to ILIM2
     - 1.2 fF
     - 32 fF
     - 150 um to ldo_ilim
   * - READY
     - outside the macro
     - 50 fF
     - budget for the pin and its receiver

The gate figures are the greatest of the five corners of the pinload bench
(extracted core), and the route is taken at 0.2 fF/um. On this revision
(``signoff sim signoff/ldo.toml flow``) the worst max-slew slack is 0.368 ns
at the slow corner, and no delay cell lies between EN, POR_N or PGOOD and
their synchronisers or drives an output.

7. Limits of use
----------------

Light load
   Below the specified 50 uA the output still regulates, within 1.2001 to
   1.2181 V with no load and at 10 uA at every corner (output_light_load and
   output_ten_ua rows). A minimum load inside ldo_pass draws twenty times the
   leakage of four off fingers of the array plus 0.5 uA, and the pass
   current switches it off through half of the current limit's replica sink
   as the load rises, so it draws nothing at 0.5 mA. At 85 C on the fs
   process it stays on up to about 0.3 mA, and the input current with no
   load is 158 uA at 1.95 V, over the project's 100 uA aim. The phase margin
   with no load is at least 47.6 degrees (phase_margin_light_load row), and
   a 10 uA step from and to no load settles without ringing (lightstep
   bench). A step from no load to 0.5 mA in 1 us moves the output by up to
   217 mV cold, about twice the specified step's undershoot.

Overload
   The current limit's top code holds the output current at 1.23 to 2.20 mA
   with the output shorted, 4.1 to 4.4 times the largest load hot and fast.
   The earlier figure of 1.93 mA at fs_hot left out the share that the
   always-on minimum load took from the same limited current.
   It cannot be lower, because with the output in regulation the limit is
   lowest at sf_cold and must stay above the 0.5 mA load there with
   mismatch. After a 100 ohm overload of 20 us is released, the
   release clamp holds the output's slew near 1 V/us, so the output returns
   without overshoot above 1.3 V (overload_release row). While the clamp acts
   the output rises in small steps, about 0.1 V at some 15 MHz, which also
   show during wake-up and end before READY. A load that falls from 0.5 mA to
   50 uA within 1 us lifts the output by 94 mV (fs_hot) to 137 mV (typical),
   slower than the clamp's threshold, and no row judges that edge. The
   output-stage changes of this revision leave it where it was.

Slow rails
   The power-on reset is a delay on VIN, so a rail that rises over a
   millisecond releases the sequencer at 0.98 to 1.14 V of rail. READY then
   waits in SETTLE for the power-good comparator, and rises with the output
   within 1.24 % of its final value for ramps of 5 us to 1 ms at every corner
   (por_ready_settled row). The sequencer then runs below the rail of
   its Liberty corners, where its timing was not checked, with nearly a
   whole period of setup slack at 1.6 V.

Power-good offset
   The power-good trip is built into its input pair's width ratio. Over 30
   fixed-seed mismatch samples at typical its sigma is 0.29 % of VREF. A
   part whose loop offset lies further below VREF than its trip would hold
   READY low.

8. Model
--------

A Verilog-A model, va/ldo_model.va, describes the regulator for system
simulation. ``make model`` compiles it with OpenVAF into
build/model/ldo_model.osdi, which ngspice loads with ``pre_osdi``. The model
has the pins VIN, VSS, VOUT, VSENSE and VREF. It carries the divider, the
OTA's transconductance with its mirror and folding poles and its output
resistance, the compensation network to VIN, the follower with its tracking
error and the current source's lag, the supply paths into the OTA output and
the output node, and the leakage-tracking load. These branches are linear
about the operating point of the fit.

The pass array with its disconnect switch, and the floors of the OTA output
and the pass gate, are large-signal, so the model holds over the load and
into dropout. The following table gives their laws. F(x) is ln(1 + e^x), UT
the thermal voltage, and Vsg and Vsd are taken at the array's own source,
behind the switch.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Element
     - Law
   * - pass array
     - I = Is [F(x)^2 - F(x - Vsd / (2 UT s))^2] [1 + lambda Vc ln(1 + Vsd / Vc)]
       / [1 + theta 2 n UT F(x)], with x = (Vsg + eta Vsd - Vth) / (2 n UT).
       The second term takes the array from saturation into triode, so gm,
       ro and the dropout resistance all follow Vsg and the load.
   * - disconnect switch
     - R = R0 F((VINop - Vsw) / 50 mV) / F((VIN - Vsw) / 50 mV), in series
       with the array, since its gate sits at VSS
   * - OTA output
     - pushed up by Gk Vk F(d / Vk) + 10 mS x 2 mV x F(d / 2 mV), with d the
       floor less the output and the floor Vf0 + kf (VIN - VINop). The part
       that the small-signal branches already carry at the operating point
       is taken off.
   * - pass gate
     - the same hold of 10 mS over 2 mV at its own floor, which also follows
       VIN

Every parameter comes from block simulations at the same corner, made by the
model bench through the sign-off netlists (the drawn blocks extracted), and
none from the closed-loop PSRR or loop gain. The bench reads the blocks'
short-circuit admittances at the load and the pass block's at a second load
(150 uA, or 400 uA for a fit near 150 uA), sweeps the load from 25 uA to 1 mA,
and lowers the rail at the load from 1.6 V (or the corner's vdd where lower)
to 1.1 V, once with VREF held and once with VREF out of reach. The law passes
exactly through the array's current, gm and gds at the operating point and
is fitted to the second load and the three sweeps. The switch's change with
VIN is the part of the array's VIN-only current that scales with
(gm + gds) I between the two loads. The floors come from the sweep with VREF
out of reach, lowered where the OTA swings below them with its input nearer
balance, and the OTA's knee from the sweep with VREF held, where its input is
within 0.1 V of balance. Points at which the output has fallen below half its
set value are left out of every fit. Nothing in the fit bounds the gate's
tracking of VIN or the law's shape over the load, so a pass gate that moves
by more than the rail's ripple, or an array that changes below 50 uA, is
taken in by refitting.

The bench runs the fitted card and the transistors in the frame of the psrr
bench, at the fit, at the other load (50 uA for a 500 uA card and back) and
with the rail lowered until the input pin reads 1.30 V and 1.25 V. The
following table lists the rows that hold the model and its fit. The first is
the specification's, the others are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 30 52 18

   * - Row
     - Figure
     - Limit
   * - model_agreement
     - PSRR at 1 MHz, model against transistors
     - at most 3 dB
   * - model_agreement_1m_to_10m
     - largest PSRR distance from 1 to 10 MHz
     - at most 3 dB
   * - model_agreement_off_fit
     - PSRR at 1 MHz, card run at the other load
     - at most 3 dB
   * - model_fit_ota_supply
     - largest misfit of the OTA output's supply current
     - at most 30 %
   * - model_fit_pass_load
     - rms misfit of the pass current along the load sweep
     - at most 8 %
   * - model_fit_pass_second_load
     - misfit of gm or gds at the second load
     - at most 6 %
   * - model_fit_pass_dropout
     - rms misfit of the pass current with the rail lowered
     - at most 12 %
   * - model_fit_switch
     - misfit of the switch term, over the array's gds
     - at most 0.5 %
   * - model_fit_pass_feed
     - largest misfit of the rest of the VIN-only current, over gds
     - at most 4 %
   * - model_fit_ota_knee
     - rms misfit of the OTA output's knee
     - at most 25 %

The following table gives the agreement figures of
``signoff sim signoff/ldo.toml model --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --at iload=50u,500u --samples 0``
on this revision, with ldo_ota, ldo_buffer and ldo_pass extracted and the
other blocks as schematics. PSRR is in dB at 1 MHz, and the distances are in
dB. Every row of the model bench was met at every point.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 16 14

   * - Corner
     - Load
     - Model
     - Transistors
     - Distance
     - Largest, 1 to 10 MHz
     - Other load
   * - typical
     - 50 uA
     - 15.88
     - 15.88
     - 0.002
     - 0.88
     - 0.97
   * - typical
     - 500 uA
     - 14.98
     - 14.96
     - 0.015
     - 0.43
     - 0.45
   * - slow_cold
     - 50 uA
     - 14.68
     - 14.68
     - 0.007
     - 1.30
     - 0.79
   * - slow_cold
     - 500 uA
     - 12.80
     - 12.78
     - 0.017
     - 0.47
     - 0.15
   * - fast_hot
     - 50 uA
     - 22.16
     - 22.19
     - 0.029
     - 0.51
     - 0.59
   * - fast_hot
     - 500 uA
     - 17.84
     - 17.83
     - 0.006
     - 0.41
     - 0.07
   * - sf_cold
     - 50 uA
     - 14.24
     - 14.24
     - 0.005
     - 0.50
     - 0.68
   * - sf_cold
     - 500 uA
     - 12.28
     - 12.27
     - 0.016
     - 0.08
     - 0.34
   * - fs_hot
     - 50 uA
     - 27.42
     - 27.43
     - 0.011
     - 1.11
     - 0.52
   * - fs_hot
     - 500 uA
     - 20.57
     - 20.53
     - 0.042
     - 0.62
     - 0.62

The following table gives the output in V and PSRR at 1 MHz in dB of the
same run with the rail lowered until the input pin reads 1.30 V and 1.25 V,
model first and transistors second.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Load
     - VOUT at 1.30 V
     - PSRR at 1.30 V
     - VOUT at 1.25 V
     - PSRR at 1.25 V
   * - typical
     - 50 uA
     - 1.2007 / 1.2011
     - 5.9 / 6.4
     - 1.2005 / 1.2026
     - 2.3 / 2.3
   * - typical
     - 500 uA
     - 1.1993 / 1.1988
     - 1.0 / 1.0
     - 1.1695 / 1.1667
     - -0.5 / -0.5
   * - slow_cold
     - 50 uA
     - 1.1997 / 1.2020
     - 6.8 / 7.1
     - 1.1944 / 1.1945
     - 2.0 / 1.4
   * - slow_cold
     - 500 uA
     - 0.9551 / 0.9376
     - -13.2 / -13.4
     - 0.4113 / 0.4049
     - -19.5 / -18.1
   * - fast_hot
     - 50 uA
     - 1.2020 / 1.2007
     - 3.7 / 3.5
     - 1.2011 / 1.2004
     - 1.1 / 1.0
   * - fast_hot
     - 500 uA
     - 1.2004 / 1.1990
     - 0.8 / 0.9
     - 1.1836 / 1.1822
     - 0.0 / 0.0
   * - sf_cold
     - 50 uA
     - 1.1816 / 1.1803
     - 1.2 / 1.9
     - 1.1023 / 1.0972
     - -4.5 / -2.8
   * - sf_cold
     - 500 uA
     - -0.0091 / -0.1481
     - -19.8 / -19.3
     - -0.8070 / -0.3912
     - -20.4 / -8.0
   * - fs_hot
     - 50 uA
     - 1.2009 / 1.1998
     - 2.6 / 2.3
     - 1.1982 / 1.1988
     - 0.7 / 0.7
   * - fs_hot
     - 500 uA
     - 1.1952 / 1.1974
     - 0.7 / 0.7
     - 1.1726 / 1.1713
     - 0.0 / -0.1

At 0.5 mA and slow_cold or sf_cold the pass gate's floor leaves too little
Vsg, so the transistors have fallen out of regulation at 1.30 V already and
the output rests on the array's saturation current. The output then moves by
hundreds of millivolts for a few percent of current. At slow_cold the model
places the fall within 18 mV. At sf_cold the ideal load sink drives the
output below ground, and the model is 0.14 V off at 1.30 V and 0.42 V off at
1.25 V. No row judges the points with the rail lowered.

The fit holds near its own corner and over the load, down to the VIN at
which the output falls out of regulation. It carries no sequencer, current
limit or power-down. Long ripple spectra from 1 kHz to 100 MHz and the
rectifier's ripple shapes are run on the model by ``make spectra`` and
recorded in the document Supply ripple spectra of the regulator model.
``make spectra`` writes nothing when any card of its fit run misses one of
the rows above.

9. Layout
---------

ldo_ota, ldo_buffer and ldo_pass are drawn with klayout.db shapes by the
scripts in layout/ (``make gds``), checked by the kit's DRC decks in KLayout and
Magic, matched by netgen, and extracted for every row. The following picture,
made by doc/plot_layout.py, shows them from left to right.

.. image:: layout.png
   :width: 90%

The following table gives their sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - ldo_ota
     - 44.6 x 55 um
     - input pair in common centroid with dummies, in its own n-well tied
       to TAIL; mirror and sinks interdigitated
   * - ldo_buffer
     - 17.3 x 19.1 um
     - follower in its own n-well tied to its source
   * - ldo_pass
     - 32.8 x 39.8 um
     - replica finger at the array's centre, switch in its own well

The bias, compensation, divider, current limit, power-good, power-on reset and
the sequencer are not drawn yet. Their figures in section 4 come from their
schematics with estimated wire loads.
