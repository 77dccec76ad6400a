Input current with no load, attempt 3: throttle scaled by the replica current
=============================================================================

Change
   The throttle's shift was scaled by the current limit's replica current,
   so that it cut the follower's source only with little pass current. An
   ideal slow-gated split of the pass array's disconnect switch was also
   tried, as a bound, to shrink the leaking array at light load.

Run
   ``signoff sim signoff/ldo.toml loop lightload step --schematic`` on the
   schematic of that attempt.

Figures
   Phase margin at full load 61 degrees, but with no load the output rose
   to 1.86 to 1.91 V at fs_hot (lightload bench), far outside 1.164 to
   1.236 V. The ideal split switch cost the light-load phase margin as well
   and gave a 300 mV step from 50 uA to 0.5 mA.

Why it fails
   A unity-gain shift in the gate drive cannot both cut the source at no
   load and keep it in saturation at full load: that needs at least 0.5 V of
   Vsg change, and 0.33 V is available. The minimum load gated by the pass
   current replaced the throttles; it holds regulation and the loop from no
   load, and draws 158 uA at fs_hot with no load. Kept in Design failures,
   section 22.
