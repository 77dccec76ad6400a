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
of ``make margins`` on this revision.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Least margin
     - Where
   * - MN1, MN2
     - folding sinks
     - 78 mV
     - sf_cold, 0.5 mA, 1.6 V
   * - MN3, MN4
     - NMOS cascodes
     - 59 mV
     - sf_cold, 0.5 mA, 1.6 V
   * - MP1, MP2
     - PMOS mirror
     - 56 mV
     - slow_cold, 50 uA, 1.6 V
   * - MP3, MP4
     - PMOS cascodes
     - 89 mV
     - fast_hot, 50 uA, 1.95 V
   * - MCS
     - follower current source
     - 120 mV
     - fast_hot, 50 uA, 1.95 V

Every device keeps the 50 mV that the design asks for. The high end holds hot
and fast only because the leakage-tracking load in ldo_pass keeps the pass
gate about 0.2 V below VIN at light load (Design failures, section 10).

3. Mismatch
-----------

``make mismatch`` runs the reg bench over 30 fixed-seed mismatch samples at
each corner, with the drawn blocks extracted, and prints the statistics of the
signed output error at 1.8 V and 0.25 mA together with the worst error of each
sample over the whole input and load range. The design aims at three sigma
plus the systematic error (the worst error without mismatch) of at most 2.4 %,
which leaves room under the 3 % row. The following table gives the results of
that command on this revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Three sigma
     - Three sigma plus systematic
     - Worst sample
   * - typical
     - +0.021 %
     - 0.713 %
     - 2.138 %
     - 2.212 %
     - 1.678 % (sample 16)
   * - slow_cold
     - -0.044 %
     - 0.712 %
     - 2.137 %
     - 2.191 %
     - 1.739 % (sample 16)
   * - fast_hot
     - +0.036 %
     - 0.714 %
     - 2.142 %
     - 2.236 %
     - 1.679 % (sample 16)
   * - sf_cold
     - -0.051 %
     - 0.713 %
     - 2.140 %
     - 2.210 %
     - 1.756 % (sample 16)
   * - fs_hot
     - -0.015 %
     - 0.721 %
     - 2.162 %
     - 2.247 %
     - 1.782 % (sample 16)

Every corner meets the 2.4 % aim. The sigma was 0.556 % at typical on the
revision that drew the core. The draws follow the order of the devices in the
netlist, and the bias block's new sink for the power-good comparator shifted
every later draw, so this is a new set of 30 samples. With that sink and the
comparator removed the old set returns exactly (0.556 %, worst 1.509 %), and
with only the comparator's FB input moved to a source of its own the new set
is unchanged (0.713 %), so the rise is the sampling spread of 30 draws and
not an effect of the comparator. The first circuit had a sigma of 0.82 % at
typical. The PMOS mirror, which carried half the variance, is now five times
larger in area, the folding sinks three times, and each matched finger draws
its own mismatch.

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
corner and crossing. On the schematic the least phase margin is 56.28
degrees (slow_cold, 0.5 mA, 1.95 V, ``signoff sim --schematic``), after the
OTA's cascodes became lvt (54.78 degrees before, Design failures, section
25). With the three blocks extracted it reads 54.14 degrees at sf_cold,
0.5 mA, 1.95 V (``signoff sim signoff/ldo.toml loop``), so the drawn core
costs about 2 degrees there, as it did on the earlier revision (56.0
against 53.21 degrees), mostly from the wiring of the pass array's switched
supply and its gate rather than from OUT, whose wiring extracts at 4.23 fF
in ldo_ota and 2.18 fF in ldo_buffer. PSRR at 1 MHz reads 20.06 dB at worst
at the corners and the undershoot 109.4 mV, both within their aims. The
power-good comparator's input pair on FB cost 0.7 degrees of phase margin
when it was added (53.97 against 53.33 degrees at sf_cold, 0.5 mA, 1.95 V,
loop bench with its FB input moved to a source of its own, on that
revision).
