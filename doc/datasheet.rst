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
slew when an overload ends. A SystemVerilog sequencer on the 1 MHz clock
brings the regulator up in order and raises READY at the end of the soft
start, once a power-good comparator on the rail reports it high enough to
regulate.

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
     - high once the wake sequence has ended with the rail above the
       power-good trip (about 1.52 V), 15.2 us after EN on a steady rail;
       the output is then within 0.25 % of its final value at 0.5 mA; stays
       high until EN falls; low in power-down; at most 50 fF of load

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

Every row is met except the project's input_current_no_load, which reads
106.8 uA at fast_hot and 159.8 uA at fs_hot, 1.95 V, and 137.5 uA at fs_hot,
1.6 V, against its 100 uA and stays open after three recorded attempts
(section 7). Both stretch rows are
met.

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
   * - Power-good trip below VREF, input rising
     - 1.35 % (sf_cold) to 1.70 % (fs_hot)
     - pgood
   * - Power-good release below VREF, input falling
     - 2.69 % (sf_cold) to 3.17 % (fs_hot)
     - pgood
   * - Power-good hysteresis at the input
     - 8.0 to 8.9 mV
     - pgood
   * - Top limit during a 100 ohm overload, into the load
     - 1.23 mA (sf_cold) to 2.20 mA (fs_hot)
     - overload
   * - Rail at which the power-on reset releases, 1 ms ramp
     - 0.98 V (fast_hot) to 1.14 V (sf_cold)
     - porwake
   * - Rail when READY rises, 1 ms ramp
     - 1.52 V (fs_hot) to 1.53 V (sf_cold)
     - porwake
   * - Ground current at 50 uA, 85 C, fs_hot
     - 151 uA
     - iq_curve
   * - Output rise on a load release, 0.5 mA to 50 uA in 1 us
     - 94 mV (fs_hot) to 136 mV (typical)
     - step
   * - Output excursion for a step from no load to 0.5 mA and back in 1 us
     - 194 to 215 mV cold and at typical, 101 to 142 mV hot
     - lightstep

The power-on reset's own supply current is 33 pA, as measured by the review
of the first circuit on the same block, so it takes no share of the ground
current or of the power-down current. The power-good comparator, its rail
divider and the release clamp run only while EN_BIAS is high. The comparator
and the clamp raised the ground current at typical from 55.5 to 57.9 uA, and
the rail divider adds about 1.2 uA, which the ground-current row includes.

5. Typical curves
-----------------

The curves are made by ``make curves``, which runs the curve benches of
benches/curves.toml under ``signoff sim`` on the extracted core and plots them
with doc/plot_curves.py, on this revision. Each corner runs at its own rail
unless a curve sweeps the rail.

Supply rejection is referred to the VIN pin, at both loads and at both ends of
the rail, at typical and at the two corners that skew the lvt PMOS (sf_cold
and fs_hot), each at both rails. PSRR at 1 MHz is 20.45 dB at worst there
(fs_hot, 0.5 mA, 1.6 V). From 100 kHz to a few MHz the ripple injection
holds the curves near 20 to 30 dB, where the pass array's own output
resistance used to let them fall to 12 dB. The sharp peaks near 7 to 10 MHz
at 1.6 V are nulls of the output's response and give no margin.

.. image:: curves/psrr.png
   :width: 90%

The loop gain is measured by Tian's method at typical, 1.8 V. The phase margin
is 70.3 degrees at 50 uA (crossover 1.54 MHz) and 59.9 degrees at 0.5 mA
(crossover 6.46 MHz).

.. image:: curves/loop.png
   :width: 90%

The load steps from 50 uA to 0.5 mA and back with 1 us edges. The undershoot
is 106.3 mV at typical, 105.5 mV at slow_cold and 78.3 mV at fast_hot. On the
way back the output overshoots by 134.1 mV at typical, 134.6 mV at slow_cold
and 100.1 mV at fast_hot, to about 1.335 V at worst.

.. image:: curves/step.png
   :width: 90%

The wake-up sequence runs at typical with a 2.4 kohm load (0.5 mA).

.. image:: curves/wake.png
   :width: 90%

The power-down input current is taken at the fast process, 1.95 V, with the
output held at 0 V. It is 0.975 uA at 85 C and 3.2 nA at -20 C.

.. image:: curves/pd_temperature.png
   :width: 90%

The ground current (input current less load) is taken against load at -20,
27 and 85 C, at typical and at fs_hot, where the lvt pass array leaks most.
At 0.5 mA it is 64.2 uA at typical and 81.4 uA at fs_hot at 85 C, because
the minimum load is then off. At 85 C on fs it is 159.8 uA with no load and
151.1 uA at 50 uA: there the minimum load stays on up to about 0.3 mA.

.. image:: curves/ground_current.png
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
     - 15.2 us after EN with the rail already above the power-good trip

PGOOD rises when the rail reaches about 1.52 V, where the loop regulates at
0.5 mA at every corner. It is asynchronous to the clock and passes its own
two-flop synchroniser. READY rises 2 to 3 us after PGOOD when the rail comes
up late, and stays high if PGOOD falls after DONE. The sequencer's self-checking testbench in Icarus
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
     - 26.9 fF
     - 71 fF
     - 220 um to ldo_bias, ldo_divider, ldo_pgood and ldo_raildiv
   * - EN_AMP
     - 56.2 fF
     - 107 fF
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
(``signoff sim signoff/ldo.toml flow``) the worst max-slew slack is 0.407 ns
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
   load is 160 uA at 1.95 V, over the project's 100 uA aim. The phase margin
   with no load is at least 48.9 degrees (phase_margin_light_load row), and
   a 10 uA step from and to no load settles without ringing (lightstep
   bench). A step from no load to 0.5 mA in 1 us moves the output by up to
   215 mV cold, about twice the specified step's undershoot.

Overload
   The current limit's top code holds the output current at 1.23 to 2.20 mA
   with the output shorted, 4.1 to 4.4 times the largest load hot and fast.
   The earlier figure of 1.93 mA at fs_hot left out the share that the
   always-on minimum load took from the same limited current.
   It cannot be lower, because with the output in regulation the limit is
   lowest at sf_cold and must stay above the 0.5 mA load there with
   mismatch. After a 100 ohm overload of 20 us is released by removing its
   conductance over 100 ns, the release clamp holds the output's slew near
   1 V/us, so the output returns without overshoot above 1.3 V
   (overload_release row). An overload opened faster than that, or released
   more slowly than the clamp's 1 V/us threshold, lifts the output above
   1.3 V. While the clamp acts the output rises in small steps, about 0.1 V
   at some 15 MHz, which also show during wake-up and end before READY. A
   load that falls from 0.5 mA to 50 uA within 1 us lifts the output by
   94 mV (fs_hot) to 136 mV (typical), slower than the clamp's threshold, and
   no row judges that edge.

Slow rails
   The power-on reset is a delay on VIN, so a rail that rises over a
   millisecond releases the sequencer at 0.98 to 1.14 V of rail. READY then
   waits in SETTLE until the power-good comparator reports the rail at about
   1.52 V, and rises with the output within 0.18 % of its final value for
   ramps of 5 us to 1 ms at every corner (por_ready_settled row). Over the
   30-sample mismatch run it is within 0.19 % for ramps of 5 to 200 us at
   every corner and within 0.23 % for the 1 ms ramp at sf_cold, the only
   corner where that ramp ran over the samples (document Corners and
   mismatch, section 3). The sequencer then runs below the rail of
   its Liberty corners, where its timing was not checked, with nearly a
   whole period of setup slack at 1.6 V.

Rail dropouts
   With EN tied to VIN, a rail that collapses and returns while the power-on
   reset's delay node still holds its charge is not reset, so the sequencer
   starts from its flops' power-up states. EN must be driven low through such
   a dropout.

Power-good trip
   The power-good trip is built into its input pair's width ratio, and the
   rail divider scales it to about 1.52 V of rail. Over 30 fixed-seed
   mismatch samples at typical it lies 0.77 to 2.07 % below VREF, with a
   sigma of 0.30 %, which is 1.51 to 1.53 V of rail and about 4.5 mV of rail
   a sigma. The loop's own offset does not enter it. A rail that stays
   below the trip, under the specified range, holds READY low.

8. Model
--------

A Verilog-A model, va/ldo_model.va, describes the regulator for system
simulation. ``make model`` compiles it with OpenVAF into
build/model/ldo_model.osdi, which ngspice loads with ``pre_osdi``. The model
has the pins VIN, VSS, VOUT, VSENSE and VREF. It carries the divider, the
OTA's transconductance with its mirror and folding poles and its output
resistance, the compensation network to VIN, the follower with its tracking
error and the current source's lag, the injection fingers of the follower's
source, the supply paths into the OTA output and the output node, and the
dynamics of the minimum load. These branches are linear about the operating
point of the fit.

The injection fingers push gm_inj (VIN - Vi) into the pass gate, where Vi
follows VIN through one pole at the fingers' corner f_inj. They add nothing
at DC and gm_inj times the rail's ripple well above the corner, which is
what moves the pass gate a little further than VIN.

The pass array with its disconnect switch, the minimum load that the array's
current gates, the floors of the OTA output and the pass gate and the OTA
output's ceiling are large-signal, so the model holds over the load and into
dropout. The following table gives their laws. F(x) is ln(1 + e^x), UT the
thermal voltage, and Vsg and Vsd are taken at the array's own source, behind
the switch.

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
   * - minimum load
     - Iml = m Ik F(u / Ik), drawn from VOUT, with the mirror input
       u = Ib + kb (VIN - VINop) - g Ir. Ir is the array current through the
       replica's transfer, which is 1 at DC, and u lags by the mirror input's
       pole f_ml. The load fades as the array current rises and is off at
       full load.
   * - OTA output
     - pushed up by Gk Vk F(d / Vk) + 10 mS x 2 mV x F(d / 2 mV), with d the
       floor less the output and the floor Vf0 + kf (VIN - VINop), and pulled
       to VIN by Gc Vn F(c / Vn), with c the output less VIN less the
       ceiling Vc. The part that the small-signal branches already carry at
       the operating point is taken off both.
   * - pass gate
     - the same hold of 10 mS over 2 mV at its own floor, which also follows
       VIN

Every parameter comes from block simulations at the same corner, made by the
model bench through the sign-off netlists, and none from the closed-loop
PSRR or loop gain. The bench reads the blocks' short-circuit admittances at
the load, the pass block's at a second load (150 uA, or 400 uA for a fit
near 150 uA) and the minimum load's with no load current, where it is on at
every corner. It sweeps the load from 0 to 60 uA and from 25 uA to 1 mA, and
lowers the rail at the load from 1.6 V (or the corner's vdd where lower) to
1.1 V, once with VREF held and once with VREF out of reach.

The injection fingers' diode node (IBF) is a port of its own. gm_inj and
f_inj come from the pass gate's current per volt on that node, times the
node's own following of VIN with the node free, and the node is freed again
for every other fit. The minimum load's floor gate (IBB) is moved by a source
in series with its bias net, so that it follows IB_BUF in every other
column. With no load current its column gives the mirror ratio m, the GATE
column the gated share's gain, and the VIN column what is left, the input's
own change with VIN (kb and a capacitance). The input pole f_ml and the
replica's transfer, a third-order fit, are read at the fit's load where the
load gives back at least 1 % of its share with no load current, since both
slow down as the mirror turns off, and with no load current elsewhere. Ib, g
and the knee Ik are fitted to the pass block's ground pin along both load
sweeps. That pin carries the load and the mirror's input, whose leakage part
grows as the mirror turns off. The fit is held to the gated share's gain at
the load, the second load and no load current, hardest at the load.

The array's own admittances are the output pin's less the ground pin's,
since the load that the array gates leaves by both. The law passes exactly
through the array's current, gm and gds at the operating point and is
fitted to the second load and the three sweeps, with the array's current
taken as the output pin's plus the minimum load. In the rail sweeps that
load is what the ground pin carries above the mirror's off-state input,
because near dropout the replica no longer follows the array. The switch's
change with VIN is the part of the array's VIN-only current that scales with
(gm + gds) I between the two loads, and the VIN-only current that the law,
the switch and the minimum load leave is a fourth-order fit. The floors come
from the sweep with VREF out of reach, lowered where the OTA swings below
them with its input nearer balance, and the OTA's knee from the sweep with
VREF held, where its input is within 0.1 V of balance. The ceiling comes
from the points of that sweep at least 0.2 V above the floor and lies at or
below the OTA output's operating point. Points at which the output has
fallen below half its set value are left out of every fit. Nothing in the
fit bounds the gate's tracking of VIN or the law's shape over the load, so a
change of the output stage is taken in by refitting.

The following table gives the injection and the minimum load of the 50 uA
fits of the run below. The share g is the part of the array current that the
gated sink takes from the mirror's input, Ib that input with no pass current,
and the last column the load that the card draws at 50 uA.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 12 14 18

   * - Corner
     - gm_inj (uS)
     - f_inj (kHz)
     - Ratio m
     - Share g
     - Input Ib (uA)
     - Load at 50 uA (uA)
   * - typical
     - 22.8
     - 102
     - 22.2
     - 1/52
     - 0.53
     - 0.0
   * - slow_cold
     - 21.1
     - 132
     - 25.0
     - 1/51
     - 0.39
     - 0.0
   * - fast_hot
     - 23.2
     - 108
     - 20.4
     - 1/65
     - 3.29
     - 37.6
   * - sf_cold
     - 21.0
     - 125
     - 22.0
     - 1/50
     - 0.38
     - 0.0
   * - fs_hot
     - 22.2
     - 112
     - 21.0
     - 1/69
     - 6.28
     - 88.1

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
``signoff run signoff/ldo.toml`` on this revision, with ldo_ota, ldo_buffer
and ldo_pass extracted. PSRR is in dB at 1 MHz, and the distances are in dB.
Every row of the model bench was met at every point. The largest residuals
of the fit were 11.59 % (OTA supply, fs_hot, 500 uA), 4.23 % (pass load,
fs_hot, 50 uA), 3.82 % (second load, fast_hot, 50 uA), 7.38 % (dropout,
fs_hot, 500 uA), 0.133 % (switch, fs_hot, 500 uA), 3.47 % (VIN-only current,
fast_hot, 50 uA) and 9.00 % (OTA knee, sf_cold, 500 uA).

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
     - 26.50
     - 26.28
     - 0.215
     - 0.29
     - 0.10
   * - typical
     - 500 uA
     - 28.87
     - 28.74
     - 0.130
     - 0.48
     - 0.69
   * - slow_cold
     - 50 uA
     - 27.50
     - 27.29
     - 0.214
     - 0.35
     - 1.94
   * - slow_cold
     - 500 uA
     - 23.22
     - 23.28
     - 0.061
     - 0.72
     - 0.02
   * - fast_hot
     - 50 uA
     - 24.13
     - 24.36
     - 0.230
     - 1.68
     - 1.90
   * - fast_hot
     - 500 uA
     - 29.40
     - 29.29
     - 0.109
     - 0.58
     - 2.10
   * - sf_cold
     - 50 uA
     - 27.41
     - 27.20
     - 0.208
     - 0.41
     - 1.59
   * - sf_cold
     - 500 uA
     - 21.76
     - 21.82
     - 0.054
     - 0.50
     - 0.23
   * - fs_hot
     - 50 uA
     - 21.16
     - 21.25
     - 0.093
     - 1.18
     - 0.42
   * - fs_hot
     - 500 uA
     - 27.92
     - 27.67
     - 0.256
     - 0.38
     - 0.37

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
     - 1.2012 / 1.2015
     - 9.2 / 8.9
     - 1.2012 / 1.2032
     - 3.0 / 2.9
   * - typical
     - 500 uA
     - 1.1994 / 1.1987
     - 1.4 / 1.4
     - 1.1696 / 1.1670
     - -0.3 / -0.3
   * - slow_cold
     - 50 uA
     - 1.1999 / 1.2020
     - 9.5 / 10.1
     - 1.1945 / 1.1946
     - 2.8 / 2.3
   * - slow_cold
     - 500 uA
     - 0.9558 / 0.9385
     - -12.1 / -12.2
     - 0.4076 / 0.4049
     - -19.2 / -17.1
   * - fast_hot
     - 50 uA
     - 1.2023 / 1.2020
     - 6.6 / 8.4
     - 1.2023 / 1.2021
     - 1.9 / 2.9
   * - fast_hot
     - 500 uA
     - 1.2011 / 1.1997
     - 1.3 / 1.3
     - 1.1942 / 1.1930
     - 0.1 / 0.1
   * - sf_cold
     - 50 uA
     - 1.1820 / 1.1814
     - 3.0 / 4.2
     - 1.1042 / 1.1002
     - -3.3 / -1.4
   * - sf_cold
     - 500 uA
     - -0.0104 / -0.1488
     - -19.5 / -18.4
     - -0.8096 / -0.6699
     - -20.2 / -6.7
   * - fs_hot
     - 50 uA
     - 1.2030 / 1.2030
     - 4.6 / 7.2
     - 1.2021 / 1.2022
     - 1.3 / 2.8
   * - fs_hot
     - 500 uA
     - 1.1997 / 1.1991
     - 1.2 / 1.2
     - 1.1950 / 1.1938
     - 0.0 / 0.1

At 0.5 mA and slow_cold or sf_cold the pass gate's floor leaves too little
Vsg, so the transistors have fallen out of regulation at 1.30 V already and
the output rests on the array's saturation current. The output then moves by
hundreds of millivolts for a few percent of current. At slow_cold the model
places the fall within 17 mV. At sf_cold the ideal load sink drives the
output below ground, and the model is 0.14 V off at both 1.30 V and
1.25 V. At 50 uA and the hot corners the transistors' minimum load falls
steeply as the rail nears dropout (its ground pin carries 70 uA with 1.6 V
and 7.4 uA with 1.22 V at the input pin at fs_hot, read on the schematic of
an earlier revision with the same output stage), which the model, with the
leakage's slope at the operating point, does not follow. Its PSRR with the
rail lowered is then up to 2.6 dB below the transistors'. No row judges the
points with the rail lowered.

The fit holds near its own corner and over the load, down to the VIN at which
the output falls out of regulation. It carries no sequencer, current limit or
power-down. At the other load a card is held at 1 MHz alone, and elsewhere it
can be further off. On the schematic of the revision before the power-good
comparator moved from FB to the rail (model bench with ``--schematic``, not
rerun since), below 100 kHz a 500 uA card run at 50 uA is up to 11 dB
above the transistors at fs_hot, where it does not carry the OTA output's
ceiling that the 50 uA point reaches, and up to 8 dB below them at fast_hot. A
50 uA card run at 500 uA is up to 10 dB off between 1 and 10 MHz at fs_hot.
Long ripple spectra from 1 kHz to 100 MHz and the rectifier's ripple shapes
are run on the model by ``make spectra`` and recorded in the document Supply
ripple spectra of the regulator model. ``make spectra`` writes nothing when
any card of its fit run misses one of the rows above. It fits the cards on the
drawn blocks of this revision.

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
     - 44.6 x 58.1 um
     - input pair in common centroid with dummies, in its own n-well tied
       to TAIL; degeneration resistors interleaved ABBABAAB; the pair's
       source and fold tracks mirrored and of equal length; mirror and
       sinks interdigitated
   * - ldo_buffer
     - 49.3 x 35.6 um
     - follower in its own n-well tied to its source, inside a substrate
       ring; current source, injection fingers and both diodes in one
       array, symmetric about its centre; GATE clear of the mirror's gates
   * - ldo_pass
     - 32.8 x 33.2 um
     - replica finger at the array's centre, switch in its own well

layout/centroids.py (``make centroids``) reads the matched groups from the
GDS and prints their centroid offsets. Every offset of the drawn core is
0.000 um, and a pair drawn AABB, planted by the test suite, reads 10.28 um
and fails.

The bias, compensation, divider, current limit, power-good, rail divider,
power-on reset and the sequencer are not drawn yet. Their figures in section 4 come from their
schematics with estimated wire loads.
