Design failures
===============

Each failure met while designing the regulator is kept here with its cause
and its fix. Figures name the run that gave them. Runs are ``signoff sim
signoff/ldo.toml BENCH --corner CORNER`` on the schematic unless said
otherwise.

1. Supply rejection below the limit with the planned compensation
-----------------------------------------------------------------

With Rz of 45 kohm and Cc of 10 pF (zero near 0.35 MHz), the psrr bench
missed the 20 dB row up to 100 kHz at slow_cold, 500 uA, 1.6 V.

Cause
   The OTA's gain at 100 kHz is gm1 Rz times the square root of
   1 + (z/f)^2. A large Cc put the zero low, so the gain near 100 kHz fell
   to gm1 Rz alone, which did not carry the pass's low gm ro.

Fix
   Rz raised to about 66 kohm (205 squares of res_high_po) and Cc cut to
   5 pF, a zero near 0.48 MHz. The psrr bench in ``signoff run`` then gave
   23.59 dB at slow_cold, 500 uA, 1.6 V, the worst of all corners.

2. Follower tracking error from channel-length modulation
----------------------------------------------------------

At L 0.35 um the follower let the pass gate lag VIN ripple, and the psrr
bench read low.

Cause
   The follower's drain sits near ground while its source and the OTA
   output carry VIN ripple, so the ripple appears across its drain and
   source. A short channel passes that into its Vsg, and the pass Vsg
   carries it.

Fix
   The follower is drawn at L 0.7 um (8 fingers of 5 um), with the worst
   psrr figures of failure 1.

3. Output error over mismatch
-----------------------------

The first 30-sample mismatch run of the reg bench reached 3.38% against the
3% row.

Cause
   The folding sinks and the input pair were small for their share of the
   offset. The sinks' mismatch reaches the input multiplied by their gm over
   gm1, about 4.

Fix
   Larger folding sinks (8 um by 4 um) and input pair (20 um by 2 um), and
   degeneration cut from about 20 kohm to about 10 kohm a side, which raises
   gm1 and shrinks the sinks' share. The mismatch run then gave at most
   1.96% over 30 samples in ``signoff run``.

4. Phase margin lost to a larger mirror
---------------------------------------

A PMOS cascode mirror of 6 um by 3 um, tried for lower offset, cost 6
degrees of phase margin in the loop bench at fast_hot, 50 uA, 1.95 V.

Cause
   The larger gate area moved the mirror pole towards the crossover.

Fix
   The mirror stays at 4 um by 2 um. The offset was recovered in the sinks
   and the pair instead (failure 3).

5. False operating point with an ideal bias stand-in
----------------------------------------------------

Before the bias block was ready, benches fed the OTA, buffer and limit
from ideal current sources. One corner gave a singular matrix, and the
operating point that ngspice fell back on was false.

Cause
   An ideal current source into a node that the enable switch opens leaves
   the node without a DC path.

Fix
   The stand-in was dropped once the beta multiplier worked, and every bench
   now runs the real bias block.

6. Ringing in the bias start-up bench
-------------------------------------

With the default trapezoidal rule the biasup bench read a settling time of
10 us at some corners, where the branch current had settled long before.

Cause
   The trapezoidal rule rang in the junction charges, so the branch current
   alternated by 20% from one time step to the next and never stayed within
   10% of its final value.

Fix
   The bench integrates with Gear's method. It then gave 0.067, 0.116 and
   0.049 us at typical, slow_cold and fast_hot.

7. Load-step undershoot at fast_hot with ideal bias
---------------------------------------------------

With the ideal bias stand-in the step bench gave 153 to 167 mV at fast_hot,
1.95 V, against the 150 mV row.

Cause
   The stand-in's fixed currents did not rise with the fast corner as a
   constant-gm bias does, so the OTA and follower were slower than designed.

Fix
   With the beta-multiplier bias the step bench gave 137.9 mV at fast_hot,
   1.95 V, the worst of all corners in ``signoff run``.

8. Current limit engages late from power-up
-------------------------------------------

With limit code 0 held under the wake load (limhold bench, typical), the
output first rose to 1.13 V and came within 10% of its limited 0.59 V only
3.9 us after EN_AMP.

Cause
   The integrating node starts at VIN, with the clamp off, and the replica's
   excess current must first slew it by about one clamp threshold.

Fix
   The integrating capacitor was halved to about 1 pF (cap_mim_m3_1, 22 um
   by 22 um). In ``signoff run`` the limhold bench then came within 10% of
   the limited output 2.8, 1.8 and 4.4 us after EN_AMP at typical, fast_hot
   and slow_cold (3.9, 2.8 and 5.8 us before), with a first overshoot of 77,
   45 and 92% over the limited output and ringing under 1 uV. The limit
   loop's least phase margin rose to 68.1 degrees (slow_cold, code 0; 55.4
   before), with crossovers of 0.62 to 2.07 MHz. The engage time is still set
   by slewing the integrator from VIN, so the first microseconds of a wake
   are not limited; no row is missed, since the sequencer steps the code
   every microsecond and the wake bench's peak equals its final value.

9. Follower headroom lost to its own threshold bin
--------------------------------------------------

At slow_cold, 0.5 mA the follower (8 fingers of 5 um at L 0.7 um, 11 uA)
needed a Vsg of 0.646 V against its budget of 0.55 V, so the OTA output had to
sit at 0.23 V and its folding sinks left saturation. At sf_cold the NMOS
cascode went into triode and psrr_to_100k fell to 7.5 dB.

Cause
   The lvt PMOS at L 0.7 um sits in a threshold bin about 0.12 V above the
   one at L 0.35 um. Width buys little, about 40 mV for each doubling.

Fix
   The follower went back to L 0.35 um with three fingers (Vsg 0.54 V at
   slow_cold and 0.59 V at sf_cold, margins bench on the schematic). The drain ripple that
   made L 0.35 um a problem before (section 2) now costs 1 to 3 dB of PSRR,
   which the corner runs absorb.

10. Output high at fs_hot and light load
----------------------------------------

At process fs, 85 C, 1.95 V and 50 uA the output read 3.6% high. With the
follower at L 0.35 um the fs_hot psrr bench read 3.5 dB to 100 kHz at 50 uA,
and the loop bench found no unity crossing at 50 uA.

Cause
   The pass array leaks 36 uA at a Vsg of zero (fs_hot, Vsd 0.75 V), and
   54 uA at 37 mV, so the loop must hold its gate within about 40 mV of VIN.
   No saturated current source between VIN and GATE leaves that little, so
   the follower's source and the OTA's PMOS load went into triode and the loop
   lost its gain.

Fix
   A leakage-tracking minimum load in ldo_pass. Four off fingers of the
   array's size sense its leakage, and an NMOS mirror draws about ten times
   the array's own off current from VOUT. The pass then carries at least
   0.2 mA hot and fast and its gate stays 0.2 V below VIN, while at typical
   the load is under 1 uA. The ground current at 0.5 mA rises to 305 uA at
   fast_hot and 560 uA at fs_hot (iq bench with signoff sim, extracted core),
   where no row applies.

11. No room at the top of the OTA with an lvt mirror
----------------------------------------------------

With the PMOS mirror moved to pfet_01v8_lvt for headroom, the margins bench
found the mirror and its cascode on the diode side 0.01 V inside saturation
at fs_hot.

Cause
   In a low-voltage cascode mirror the diode side must fit the mirror's and
   the cascode's saturation voltages within the mirror's own Vsg, and the lvt
   Vsg at fs_hot is only about 0.3 V.

Fix
   The mirror is a regular-threshold pfet_01v8 at W/L 10 (four fingers of
   5 um by 2 um a side), with lvt cascodes. VCN and VCP were re-set so that
   every device of the output path keeps at least 56 mV above its saturation
   voltage at both loads and both rails of the five corners (margins bench).

12. False operating point in the pass-gain bench
------------------------------------------------

With the leakage load in place the passgain bench read a gm ro of -0.006
at fast_hot, with the pass gate at 54.8 V.

Cause
   The bench's gate servo was an unbounded voltage-controlled source, and the
   operating point settled with the gate tens of volts high, held there by
   gate tunnelling current.

Fix
   The servo is bounded to the rails. The bench then read 6.32 at fast_hot.

13. Schematic and layout in different model bins
------------------------------------------------

The drawn OTA showed a DC gain of 58.3 dB at slow_cold against 50.3 dB for
its schematic (ota_gain bench).

Cause
   The schematic gave the matched devices as single wide transistors, while
   the layout draws them as fingers of 4 to 5 um, which fall into other model
   bins.

Fix
   The schematic now gives each matched device as fingers of the drawn width,
   each finger an instance of its own, so that each finger also draws its own
   mismatch.

14. Follower output resistance row set on a wrong gate capacitance
------------------------------------------------------------------

The first block row of the drawn follower held its output resistance to
4 kohm, from an assumed pass-gate capacitance of 0.5 pF. The follower gave
4.9 to 6.2 kohm on the extracted netlist and on the schematic alike.

Cause
   The pass array's gate capacitance at 0.5 mA is 0.22 to 0.29 pF over the
   corners (AC run on the schematic), not 0.5 pF, so the limit did not stand
   for the budget it came from.

Fix
   The row now measures what the budget states: the follower's pole at GATE
   with the pass array as its load at 0.5 mA, held at 80 MHz or more (8 times
   the highest crossover of 10 MHz). It reads 83 to 121 MHz over the three
   corners on the extracted netlist.

15. READY raised on a slow rail with the output 28 % low
---------------------------------------------------------

With EN tied to VIN and the rail ramped in 200 us at slow_cold, the power-on
reset released at 1.24 V of rail and READY rose at 1.35 V of rail with the
output 28 % below its final value (first circuit, porwake bench).

Cause
   The power-on reset is a delay on VIN. A rail slower than the delay lets the
   sequence run out while the regulator is still in dropout, and nothing held
   READY back.

Fix
   A power-good comparator (ldo_pgood) compares FB with VREF, and the
   sequencer leaves SETTLE for DONE only once PGOOD, through two flops, is
   high. With 200 us and 1 ms ramps at slow_cold the porwake bench then gave
   0.36 % and 1.08 % of error at READY, with READY at 1.43 V and 1.40 V of
   rail (signoff sim, extracted core).

16. Power-good comparator starved at fs_hot
-------------------------------------------

The first power-good comparator never asserted at fs_hot (pgood bench).

Cause
   Its NMOS mirror load was 1 um by 8 um, and at the slow NMOS of fs and
   85 C it needed 0.79 V of gate, while the fast lvt pair left TAIL at only
   0.82 V. The pair had 25 mV across it.

Fix
   The mirror is 4 um by 4 um in weak inversion, and the common-source stage
   after it is sized at twice the mirror's W/L for twice its current, so that
   it trips with X at the mirror's own gate voltage.

17. Power-good trip spread by lvt mismatch
------------------------------------------

With the pair at four 4 um by 1 um fingers a side, the trip had a sigma of
0.60 % of VREF over 30 samples at typical (pgood bench), against a nominal
trip of 1.3 %. About one part in twenty would have held READY low for good.

Cause
   The lvt PMOS matches poorly for its area, and the pair's mismatch, not the
   mirror's, set the spread. Making the mirror four times larger moved the
   sigma from 0.41 % to 0.40 %. A regular-threshold pair matched better
   (0.28 %) but left the tail device in triode at slow_cold, 1.6 V.

Fix
   The pair is four fingers of 8 um by 2 um on FB against 9.3 um by 2 um on
   VREF, in lvt. The sigma is 0.29 % and the trip 1.42 to 1.80 % over the five
   corners. The pair adds gate capacitance at FB, which moved the phase margin
   at sf_cold, 500 uA, 1.95 V from 53.97 to 53.33 degrees (loop bench).

18. Output overshoot after an overload is released
--------------------------------------------------

A 100 ohm load for 20 us at the top limit code, then released, lifted the
output to 1.40 V at slow_cold and 1.77 V at fast_hot (overload bench).

Cause
   During the overload the limit current, then 1.7 to 2.5 mA, holds the
   output near 0.2 V. On release that current charges the 50 pF at 30 to
   40 V/us, so the output passes 1.2 V within about 50 ns. The OTA can move
   its output only by its tail current into Rz and Cc, so the pass gate
   follows some hundreds of nanoseconds later, and the output rises until
   the pass runs out of drain voltage near VIN.

Attempts
   1. The threshold unit was cut from 0.8 to 0.55 and then to 0.47 uA, which
      brought the top limit to 1.50 to 1.55 mA at fast_hot and 1.07 mA at
      sf_cold (later raised to 0.6 uA, section 19). The peak fell to 1.29 V at 500 uA, but stayed at 1.46 to
      1.53 V with a 50 uA load, where the pass must turn almost off.
   2. A release clamp was added in ldo_ilim. A 0.2 pF capacitor couples
      VOUT onto a diode node, and once the output rises faster than about
      2 V/us its detector outruns a keeper and pulls the OTA output up
      through a PMOS. The output then comes back at a limited slew, so the
      OTA is near its regulating level when the output arrives. The peak was
      1.224 V at most over the five corners and both loads (overload bench,
      signoff sim), and is 1.268 V with the limit of section 19.

19. Current limit below the load in a mismatch sample at sf_cold
----------------------------------------------------------------

After the threshold unit was cut to 0.47 uA, ``make mismatch`` gave a worst
error of 6.96 % at sf_cold (sample 24 of 30), with the output at 1.117 V at
1.95 V and 0.5 mA. The locked mismatch row runs at typical only and still
passed.

Cause
   With the output in regulation the top code limits at 0.70 to 0.74 mA at
   sf_cold (a load sweep on the nominal circuit), well below the 1.07 mA
   that the overload bench reads with the output near 0.1 V. That left 1.4
   times the largest load, and the replica mirror's 2 um by 1 um output
   device spread the limit enough for one sample to fall to the load.

Fix
   The unit is 0.6 uA, and the replica mirror is four times larger in area
   at the same ratio (32 um by 2 um into 4 um by 2 um). The same sample set
   at sf_cold then gave a worst error of 1.756 % (``signoff sim signoff/ldo.toml
   reg --corner sf_cold --samples 30``). The top limit during an overload is
   1.23 mA at sf_cold and up to 1.93 mA at fs_hot, 3.7 to 3.9 times the
   largest load hot and fast, and the release peak stays at 1.27 V or below
   (overload bench).

20. Injection capacitor with its gate on ground
-----------------------------------------------

The first cut of the ripple injection in ldo_buffer had its capacitor on
the wrong pins, and the injection fingers' gate was not held still above
the low pass's corner.

Cause
   The NMOS capacitor of the injection low pass was written with its drain
   on the filtered node and its gate on VSS. The node then saw only a
   junction of a few femtofarads, the corner moved above 10 MHz, and the
   injection fingers' gate followed VIN instead of holding still.

Fix
   Gate on the filtered node IBX, source, drain and body on VSS, so the
   inverted channel gives about 4.8 pF. The corner is near 110 kHz and PSRR
   at 1 MHz is at least 20.19 dB at every corner (psrr bench, five corners).

21. Injection low pass loading the follower's bias mirror
---------------------------------------------------------

The injection fingers' low pass was first fed from the follower's own
bias diode, and the review of the output-stage plan (case P1) showed the
resistor loading that diode.

Cause
   The 300 kohm resistor and its capacitor hung on the diode node that also
   biases the 25 source fingers, so that node's impedance, and with it the
   follower's current, moved near the low pass's corner.

Fix
   The injection fingers get a diode of their own (XMDF), fed from a fifth
   sink of ldo_bias (IB_FF), with its own power-down pull-up.

22. Follower source throttled at light load
-------------------------------------------

Three circuits tried to cut the follower's and minimum load's current at no
load so that the input current with no load falls to 100 uA at fs_hot. Each
met that current and lost the loop.

Cause
   1. An lvt diode from GATE that cut the follower's source as the gate
      rose drew 51 uA at fs_hot with no load, but the follower's pole fell
      with its current and the no-load phase margin was 28.6 degrees at
      fs_hot and 35.6 at fast_hot (loop bench, iload 0).
   2. A regular-threshold mirror diode fed from a replica follower gave
      36.7 degrees at fs_hot with no load (loop bench, iload 0).
   3. A throttle scaled by the replica's current gave 61 degrees at full
      load, but at no load the output rose to 1.86 to 1.91 V at fs_hot
      (lightload bench). A unity-gain shift in the gate drive cannot both
      cut the source at no load and keep it in saturation at full load: it
      needs at least 0.5 V of Vsg change where 0.33 V is available. An ideal
      slow-gated split of the pass switch, tried as a bound, cost the
      light-load margin as well and gave a 300 mV step.

Fix
   None that holds the loop. The follower keeps its fixed 14 uA and the
   minimum load is gated by the pass current instead (failure 23). The
   input current with no load is 158.25 uA at fs_hot and 105.31 uA at
   fast_hot, 1.95 V (``signoff run signoff/ldo.toml``, extracted core),
   over the project's 100 uA row, which stays open with these three
   attempts.

23. Gated minimum load too strong for the loop
----------------------------------------------

The first load-gated minimum load kept the old ratio, eighty times the four
sense fingers' leakage, and the no-load phase margin fell to 27 degrees at
typical (loop bench, iload 0).

Cause
   The gated load is a second path around the loop: the pass current sets
   the load through the replica, and the load sets the pass current. At a
   ratio of 80 its gain at no load was well above one.

Fix
   Ratio 20 with a 0.5 uA floor from the follower's bias mirror, and the
   gate at half the current limit's replica sink (1/64 of the pass current).
   The no-load phase margin is then at least 48.6 degrees (loop bench,
   iload 0, five corners).

24. Wake runs voided by a time reversal in the Icarus shim
----------------------------------------------------------

With the injection path in place, the wake bench stopped with "time reversal
in Icarus Shim VPI" at 9.5 us at slow_cold and sf_cold, and the porwake bench
at typical (200 us ramp) and sf_cold (5 and 50 us ramps), always 3.5 ns into
a rising clock edge. signoff voided those runs.

Cause
   The d_cosim wrapper's input bridges kept the XSPICE default delay of
   1 ns, so each clock edge reached Icarus 1 ns after the analog crossing,
   and Icarus ran ahead to the flops' new outputs at that later time. When
   the analog solver then accepted a step short of it, the shim was asked
   to go back. The new nodes changed the step control enough to land such a
   step inside an edge.

Fix
   The input bridges delay by 1 ps. A 2 ns step limit on the wake bench
   alone had also cleared it there, and was dropped again. The wake bench
   then completed at every corner, and the porwake bench at every ramp of
   typical and sf_cold (``signoff sim signoff/ldo.toml wake`` and
   ``porwake``, extracted core), with READY 1 ns earlier than before.

27. Model's VIN-only current misfit on the extracted core
---------------------------------------------------------

The model's fit of the VIN-only current into VOUT met its 4 % row on the
schematic (3.05 % at worst) and read 5.253 % at fast_hot, 50 uA with the
drawn blocks extracted (``signoff run signoff/ldo.toml``, model bench).

Cause
   The row weighs the misfit against the array's gds, but the fit weighed it
   against the current's own size, with a floor of 2 % of its largest value.
   Below 1 MHz the current is about 1 % of gds, so those decades ruled the
   fit and the band's top, 100 MHz, kept 4 uS of misfit. A fifth or sixth
   order left it at 5.25 and 5.32 %.

Fix
   That fit weighs every frequency alike. Refitted from the same run's
   block data it reads 3.473 % at fast_hot and 2.089 % at fs_hot, 50 uA,
   and at most 0.035 % elsewhere, and the model bench then met every row at
   every corner and load (``signoff sim signoff/ldo.toml model``, extracted
   core).

28. READY held low by the loop's offset in a mismatch sample
------------------------------------------------------------

Over the 30 fixed-seed mismatch samples of the whole-macro wake, with
ldo_core placed first so that each sample draws the reg bench's core,
READY never rose at sample 24 at typical and sf_cold, whose output settles
at 1.1866 and 1.1855 V (the same samples after the fix), and rose 21.2 us
after EN at sf_cold,
sample 17 (``signoff sim signoff/ldo.toml wake_mismatch --corner
typical,sf_cold``, extracted core). Every other sample raised READY at
15.2 us.

Cause
   READY waited in SETTLE for the power-good comparator, which compared FB
   with the VREF that the loop regulates to. The loop's own FB error has a
   sigma of about 0.5 % of VREF over the samples, and the comparator's trip
   lay 1.42 to 1.80 % below VREF with a sigma of 0.29 %, so the two were
   only about 2.5 sigma apart. Where the loop settled FB below a sample's
   trip PGOOD never rose, and just above it PGOOD rose late on the output's
   slow tail. By the same figures, and not run, the comparison could also
   let READY rise early on a slow rail for a part whose offset lies above
   VREF, since its trip then sat more than 2 % below that part's final
   output. The wake bench ran without mismatch,
   and the reg and pgood benches ran their samples apart, so no sample's
   loop offset met its own comparator.

Fix
   The comparator watches the rail through a 7/18 divider of res_high_po
   units (ldo_raildiv), so PGOOD rises at about 1.52 V of rail, where the
   loop already regulates at 0.5 mA at every corner, and a 1.6 V rail
   leaves 1.589 V at the pin. The output's settling is left to the soft
   start and the two SETTLE cycles, which at a steady rail already set
   READY's time. The comparator's own offset now moves only the rail trip,
   by about 4.5 mV of rail a sigma. Over the same samples READY rose at
   15.20 us in every sample at all five corners, at most 0.057 % from the
   final output, and on rail ramps of 5 to 200 us with EN tied to VIN at
   most 0.19 % from it, with READY at 1.53 to 1.57 V of rail on the 200 us
   ramp (``make wake-mismatch``, extracted core).
