Input current with no load, attempt 2: replica follower and mirror diode
========================================================================

Change
   A regular-threshold mirror diode, fed from a replica of the follower,
   throttled the follower's current source at light load, so that the
   throttle did not load GATE itself.

Run
   ``signoff sim signoff/ldo.toml loop --schematic`` with no load, on the
   schematic of that attempt.

Figures
   Phase margin with no load 36.7 degrees at fs_hot, under the 45-degree
   row.

Why it fails
   As in attempt 1, the follower's pole moves down with its current at
   light load, and the replica does not change that. Kept in Design
   failures, section 22.
