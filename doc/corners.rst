Corners and mismatch
====================

1. Corners
----------

The regulator is signed off at five corners: the three locked ones
(typical, slow_cold, fast_hot) and the project's own sf_cold and fs_hot, which
use the kit's sf and fs process files. Those files skew the lvt PMOS harder
than ss and ff do (a threshold shift of 0.149 V against 0.09 V), so sf_cold
bounds the output stage's low end and fs_hot its leakage and high end. Every
row without corners of its own holds at all five in ``signoff run
signoff/ldo.toml``, with ldo_ota, ldo_buffer and ldo_pass as extracted
netlists.

2. Saturation margins
---------------------

The margins bench reads, in closed loop, the drain-source voltage less the
saturation voltage of every device in the OTA's output path and of the
follower's current source, at 50 uA and 0.5 mA and at 1.6 and 1.95 V. It
reads device parameters by name, so it runs on the schematic only. The
following table gives the least margin of each device over the twenty points
of ``make margins`` on the revision with the ripple injection, the gated
minimum load and the lvt OTA cascodes.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Least margin
     - Where
   * - MN1, MN2
     - folding sinks
     - 98 mV
     - sf_cold, 0.5 mA, 1.6 V
   * - MN3, MN4
     - NMOS cascodes
     - 40 mV
     - sf_cold, 0.5 mA, 1.6 V
   * - MP1, MP2
     - PMOS mirror
     - 17 mV
     - fs_hot, 50 uA, 1.95 V
   * - MP3, MP4
     - PMOS cascodes
     - -78 mV
     - fs_hot, 50 uA, 1.95 V
   * - MCS
     - follower current source
     - -6 mV
     - fs_hot, 50 uA, 1.95 V

The 50 mV that the design asks for is no longer kept everywhere. At 50 uA
hot and fast (fast_hot and fs_hot, both rails) the gated minimum load lets
the pass gate rise to within 0.12 to 0.15 V of VIN, the OTA output reaches
its ceiling 0.2 to 0.3 V below VIN, and the PMOS cascode MP4 and the
follower's source leave saturation (MP4 at 11 to -78 mV, MCS at 28 to
-6 mV). The always-on leakage load was meant to hold the gate 0.2 V below
VIN there (Design failures, section 10). The rows still hold at those
points, with the regulation error at most 0.74 % (fs_hot) and PSRR at 1 MHz
at least 20.85 dB at 50 uA, but the OTA's gain there is low, and the model
carries that ceiling (datasheet, section 8). At sf_cold, 0.5 mA, 1.6 V the
lvt cascodes keep 40 mV (Design failures, section 25). The table comes from
``make margins`` on this revision (schematic).

3. Mismatch
-----------

``make mismatch`` runs the reg bench over 30 fixed-seed mismatch samples at
each corner, with the drawn blocks extracted, and prints the statistics of the
signed output error at 1.8 V and 0.25 mA together with the worst error of each
sample over the whole input and load range. The design aims at three sigma
plus the systematic error (the worst error without mismatch) of at most 2.4 %,
which leaves room under the 3 % row. The following table gives the results of
that command on the revision with the ripple injection, the gated minimum
load and the lvt OTA cascodes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Three sigma
     - Three sigma plus systematic
     - Worst sample
   * - typical
     - -0.055 %
     - 0.493 %
     - 1.478 %
     - 1.570 %
     - 1.122 % (sample 24)
   * - slow_cold
     - -0.133 %
     - 0.489 %
     - 1.467 %
     - 1.529 %
     - 1.191 % (sample 24)
   * - fast_hot
     - +0.017 %
     - 0.496 %
     - 1.488 %
     - 1.773 %
     - 1.220 % (sample 4)
   * - sf_cold
     - -0.144 %
     - 0.488 %
     - 1.464 %
     - 1.547 %
     - 1.212 % (sample 24)
   * - fs_hot
     - +0.101 %
     - 0.508 %
     - 1.523 %
     - 2.260 %
     - 1.821 % (sample 4)

Every corner meets the 2.4 % aim. The draws follow the order of the devices
in the netlist, and this revision adds devices to the bias block, the
follower and the pass block, which shifts every later draw, so this is a new
set of 30 samples: the sigma at typical was 0.713 % on the previous set and
0.556 % on the one before it, with the same input pair, mirror and folding
sinks as now. The spread between those three figures is the sampling spread of 30
draws. fs_hot carries the largest systematic error (0.74 %), from the OTA's
output near its ceiling at 50 uA and 1.95 V. The first circuit had a sigma of
0.82 % at typical. The PMOS mirror, which carried half the variance, is now
five times larger in area, the folding sinks three times, and each matched
finger draws its own mismatch.

``make wake-mismatch`` runs the whole-macro wake over the same 30 samples at
each corner, on a steady rail (EN rising 2.3 us after the start) and with EN
tied to VIN while the rail ramps in 5, 50 and 200 us. ldo_core is placed
first in both decks, so each sample draws the reg bench's core. The
following table gives the results of that command on the revision whose
power-good comparator watches the rail, with the drawn blocks extracted.
The error is the output's distance from its final value when READY rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - READY after EN, steady rail
     - Worst error, steady rail
     - Worst error, ramps
     - Rail when READY rises, 200 us ramp
   * - typical
     - 15.20 us
     - 0.015 %
     - 0.085 %
     - 1.541 to 1.568 V
   * - slow_cold
     - 15.20 us
     - 0.043 %
     - 0.086 %
     - 1.537 to 1.561 V
   * - fast_hot
     - 15.20 us
     - 0.004 %
     - 0.188 %
     - 1.544 to 1.563 V
   * - sf_cold
     - 15.20 us
     - 0.057 %
     - 0.071 %
     - 1.537 to 1.561 V
   * - fs_hot
     - 15.20 us
     - 0.003 %
     - 0.188 %
     - 1.534 to 1.563 V

Every sample raised READY at every corner, with outputs from 1.1855 to
1.2121 V. The 1 ms ramp takes about 6.5 minutes a sample, so it ran over the
samples at sf_cold alone (``signoff sim build/wake_mismatch.toml
porwake_mismatch --corner sf_cold --at tramp=1m`` after ``make
wake-mismatch``): READY rose at 1.518 to 1.543 V of rail, at most 0.231 %
from the final output. The 1 ms ramp was not run over the samples at the
other four corners.

4. Corner crossings
-------------------

``make crossings`` runs the reg, psrr, loop and step benches at the crossings
of the specification's ranges that no corner of the configuration covers, one
corner at a time with ``signoff sim`` on a configuration written under build/
that includes signoff/ldo.toml. The drawn blocks run extracted. The psrr,
loop and step benches sweep both rails at every corner and the reg bench
sweeps the rail itself, so the two ff, 85 C crossings with resistors and
capacitors high (1.6 and 1.95 V) give the same figures. The following table
gives the worst value of each row at each crossing, from that command on the
revision with the ripple injection, the gated minimum load and the lvt OTA
cascodes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, rail, R and C
     - Regulation (%)
     - PSRR to 100 kHz (dB)
     - PSRR at 1 MHz (dB)
     - PSRR 1 to 10 MHz (dB)
     - Phase margin (deg)
     - Undershoot (mV)
   * - ss_cold_high
     - ss, -20 C, 1.95 V, high
     - 0.062
     - 25.03
     - 22.32
     - 12.67
     - 54.29
     - 107.0
   * - ff_hot_low
     - ff, 85 C, 1.6 V, low
     - 0.285
     - 27.63
     - 20.06
     - 18.69
     - 59.83
     - 88.8
   * - ss_cold_rc_low
     - ss, -20 C, 1.6 V, low
     - 0.076
     - 28.49
     - 22.29
     - 15.96
     - 54.47
     - 80.2
   * - ff_hot_rc_high_low
     - ff, 85 C, 1.6 V, high
     - 0.324
     - 24.43
     - 19.90
     - 16.21
     - 60.43
     - 125.0
   * - ff_hot_rc_high_high
     - ff, 85 C, 1.95 V, high
     - 0.324
     - 24.43
     - 19.90
     - 16.21
     - 60.43
     - 125.0
   * - tt_cold
     - tt, -20 C, 1.8 V, typical
     - 0.057
     - 26.74
     - 22.28
     - 13.80
     - 55.35
     - 97.2
   * - tt_hot
     - tt, 85 C, 1.8 V, typical
     - 0.150
     - 26.32
     - 20.77
     - 16.69
     - 59.13
     - 121.4

Every row holds at every crossing, the stretch row psrr_1m_stretch (18 dB)
included, and the phase margin from no load (phase_margin_light_load, 45
degrees) reads 45.43 degrees at worst (ss_cold_rc_low). The design aims of
this revision are not all met there: PSRR at 1 MHz reads 19.90 dB at the
ff, 85 C crossings with resistors and capacitors high against the 20 dB aim,
the phase margin 54.29 and 54.47 degrees at the ss, -20 C crossings against
55 degrees, and the undershoot 125.0 mV at the ff, 85 C crossings with
resistors and capacitors high and 121.4 mV at tt_hot against 120 mV. The
undershoot hot rose by about 20 mV with this revision (101.4 mV at tt_hot
before). The likely cause is that the always-on leakage load kept the pass
array well above 50 uA before the step when hot, where the gated load lets
it start from little more than the load itself. That cause was reasoned
from the circuit and not isolated by a run of its own.

5. Design margins and the drawn core
------------------------------------

The aims of this revision are a PSRR at 1 MHz of at least 20 dB, a phase
margin of at least 55 degrees and an undershoot of at most 120 mV at every
corner and crossing. With the three blocks extracted the least phase margin
is 54.75 degrees (sf_cold, 0.5 mA, 1.95 V), PSRR at 1 MHz 20.16 dB and the
undershoot 107.5 mV (``signoff run signoff/ldo.toml`` on this revision), so
only the phase margin misses its aim. On the revision before, whose
power-good pair still loaded FB, the same run read 54.14 degrees. That pair
cost about 0.6 degrees when it was added (53.97 against 53.33 degrees at
sf_cold, 0.5 mA, 1.95 V, loop bench with its FB input moved to a source of
its own), and the comparator now watches the rail. On that earlier revision
the least phase margin on the schematic was 56.28 degrees (slow_cold,
0.5 mA, 1.95 V, ``signoff sim --schematic``), after the OTA's cascodes
became lvt (54.78 degrees before, Design failures, section 25), so the
drawn core costs about 2 degrees there, mostly from the wiring of the pass
array's switched supply and its gate rather than from OUT, whose wiring
extracts at 4.23 fF in ldo_ota and 2.18 fF in ldo_buffer. The schematic
was not rerun on this revision.
