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
