Input current with no load, attempt 1: leakage-sized throttle from GATE
======================================================================

Change
   An lvt diode from GATE set the gate of the follower's current source, so
   that the source was cut as the pass gate rose toward VIN at light load.

Run
   ``signoff sim signoff/ldo.toml iq loop --schematic`` with no load, on
   the schematic of that attempt.

Figures
   Input current with no load 51 uA at fs_hot, 1.95 V, under the 100 uA
   row. Phase margin with no load 28.6 degrees at fs_hot and 35.6 degrees
   at fast_hot, under the 45-degree row.

Why it fails
   The follower's pole falls with its current, so the loop loses the phase
   that the minimum load's current had bought. Kept in Design failures,
   section 22.
