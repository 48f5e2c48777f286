Bias point and load line
========================

This note records how the high-mode bias and the output load line were chosen for the corners.
Every figure is from the schematic.

Bias point
----------

The input device's AM-AM is flattest where its third-order transconductance changes sign. ``make
gmid`` sweeps one 6 um finger of the input device at 0.5 V drain at each corner and takes the
quasi-static gain of a sine of up to 0.3 V on its gate. It writes build/gmid/flat_density.csv.

.. list-table::
   :header-rows: 1

   * - corner
     - flattest gate bias
     - current density
     - vbias in the amplifier (idle bench)
   * - tt
     - 0.800 V
     - 16.3 uA/um
     - 0.780 V
   * - ss_cold
     - 0.860 V
     - 14.7 uA/um
     - 0.852 V
   * - ss_hot
     - 0.800 V
     - 14.2 uA/um
     - 0.780 V
   * - ff_hot
     - 0.750 V
     - 18.5 uA/um
     - 0.716 V

The density moves by less than 1.3 to 1 over the corners, so the replica is fed from a current
that holds nearly still. The threshold-referenced reference gives that, and the replica runs about
20 mV below the single device's flat point, because the amplifier's own compression near the knee
asks for a little class-AB expansion. In a scratch copy of the tone bench with vbias and vcas
forced from sources (vcas 1.65 V), OP1dB met the plan's 13.8 dBm with at least 12 dB of gain within
a window of about 40 mV of vbias at each corner. The window's centre was 0.785 V at tt, 0.79 V at
ss_hot, 0.85 V at ss_cold and 0.715 V at ff_hot, and the bias lands within 15 mV of it everywhere.

Load line
---------

With vcas at 1.60 V at ss_hot the existing units carry 56 mA peak a side at the drive step nearest
OP1dB and 70 mA at full drive (tone bench with the cascode current saved, a scratch copy). The
plan's 45 to 55 mA was therefore reached without wider devices, and the cascode drain capacitance
and the coil loss stayed as they were. The same scratch bench swept the output series capacitors
and the drain coils at ss_hot (vbias 0.79 V, vcas 1.65 V):

.. list-table::
   :header-rows: 1

   * - series MIMs
     - drain coil
     - small-signal gain
     - OP1dB
     - PAE at OP1dB
     - Psat
   * - 28 um
     - 2.42 nH
     - 14.2 dB
     - 16.2 dBm
     - 32.3%
     - 17.7 dBm
   * - 32 um
     - 2.42 nH
     - 13.7 dB
     - 17.3 dBm
     - 34.9%
     - 18.4 dBm
   * - 38 um
     - 2.42 nH
     - 13.0 dB
     - 18.0 dBm
     - 35.9%
     - 18.8 dBm
   * - 32 um
     - 2.2 nH
     - 13.7 dB
     - 17.4 dBm
     - 36.1%
     - 18.5 dBm
   * - 32 um
     - 2.7 nH
     - 13.2 dB
     - 17.1 dBm
     - 32.1%
     - 18.2 dBm

A lower load line buys OP1dB with gain, and the drain coil is near its best. We kept the first
cut's 32 um series MIMs and 2.42 nH coils, which balance the gain row at ss_hot against OP1dB.

vcas
----

vcas is the cascode replica's Vgs over a knee resistor carrying 2 Iref. It reads 1.69 V at tt,
1.65 V at ss_cold, 1.60 V at ss_hot and 1.57 V at ff_hot (startup bench). Above about 1.75 V at tt
the follower's own devices leave saturation, and at ss_cold the follower's headroom is what limits
the droop when every unit switches on.
