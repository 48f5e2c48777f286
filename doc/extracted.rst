Extracted core
==============

Every row of signoff/pa.toml runs on the extracted core. pa_core has its layout there and the
extraction of ``make extract``: Magic's netlist through ``signoff extract``, with each device's
parallel fingers merged into one multi-finger device by pa/netlist.py, which takes each merged
device's drain from the schematic. The datasheet gives the figures of the last
sign-off run. The bias, the input and output networks and the enable buffers of the benches are
simulated from their schematics, and the coils are ideal inductors with a series resistor.

The first drawing
-----------------

The first drawing of the core ran a met1 strip and a met2 riser along every cascode drain strip.
On its extraction the macro missed the stability row at every corner and compressed early at two.
Every bench of signoff/pa.toml was run on it at the four corners through a configuration that gave
pa_core that extraction, with ``signoff sim CONFIG ac sp tone tone_med stress stress_wake wake idle
startup loop --corner C --samples 0 -j 1``. These figures are from that extraction, read from those
logs. No mismatch was run on it.

.. list-table::
   :header-rows: 1

   * - figure
     - specification
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - high-mode gain (ac)
     - at least 10 dB
     - 15.23 dB
     - 16.28 dB
     - 12.88 dB
     - 14.27 dB
   * - OP1dB (tone)
     - at least 13 dBm
     - 16.18 dBm
     - 12.23 dBm
     - 16.46 dBm
     - 9.06 dBm
   * - PAE at OP1dB (tone)
     - at least 15%
     - 28.1%
     - 19.6%
     - 29.2%
     - 10.2%
   * - Psat (tone)
     -
     - 18.93 dBm
     - 18.73 dBm
     - 17.66 dBm
     - 18.50 dBm
   * - least mu, -40 C and 85 C (sp)
     - at least 1
     - -2.55
     - -2.26
     - -2.26
     - -2.10
   * - stress margin (stress)
     - at least 0 V
     - 0.273 V
     - 0.164 V
     - 0.219 V
     - 0.359 V
   * - stress margin through wake-up and power-down (stress_wake)
     - project row, at least 0 V
     - 0.270 V
     - 0.160 V
     - 0.213 V
     - 0.379 V
   * - wake-up (wake)
     - at most 1000 ns
     - 620 ns
     - 653 ns
     - 684 ns
     - 596 ns
   * - least gain step (wake)
     - at least 3 dB
     - 8.42 dB
     - 8.35 dB
     - 8.17 dB
     - 8.52 dB
   * - high-mode quiescent power (idle)
     - at most 80 mW at tt
     - 40.5 mW
     - 34.5 mW
     - 30.4 mW
     - 47.5 mW
   * - vcas loop phase margin (loop)
     - project row, 45 degrees
     - 55.1
     - 134.4
     - 69.8
     - 46.3

Stability of the first drawing
------------------------------

On the extraction the macro's output shows an S22 magnitude above 1 from 3 GHz up in high mode (1.026 at
3.3 GHz at tt), so mu is negative at every corner. Each drain carries 529 fF of wiring, 295 fF of
it to the cascodes' sources (42 fF a unit side), because every drain strip of the cascode runs
10 um beside two source strips. A cascode whose source node holds a capacitance Cs and couples to
its drain through Cds has an output conductance near -w^2 Cds Cs / gm. With those couplings taken
out of the netlist, mu at tt was 1.0012, as on the schematic, and with the couplings from the
drains to the cascode gates taken out instead it stayed at -1.9, so the drain-to-source wiring is
the cause.

Tried at tt on the extracted core, each as a change to pa_match_out:

- 2 kohm in series with 0.1 pF across the drains: mu -1.35, OP1dB 16.7 dBm
- 1 kohm in series with 0.05 pF across the drains: mu -1.20
- 300 ohm in series with 0.2 pF from each drain to vss: mu -1.01, gain 13.3 dB, PAE 25.3%
- 2 kohm across the drains: mu -1.31

None held mu at 1. On the schematic with the same 42 fF added to each unit side, cross-coupled
capacitors from each drain to the other half's cascode source cancelled the differential coupling
but doubled the common-mode one (mu -1.44 at tt).

The drain straps were redrawn instead (Layout of pa_core, section Floorplan, and Design failures,
section Extracted cascodes unstable above the band, for the small extractions that found the
culprit). Each drain strip now meets the diffusion at two contact stacks
only and climbs on met4, and met2 strips on the cascode gate lie over the met1 source strips.
Magic gives 7.4 fF a unit side between the drains and the cascode sources, and the extracted macro
holds mu at 1.0008 to 1.0012 at every corner, as the schematic does. With it, OP1dB on the
extraction was 18.38 dBm at tt, 17.67 dBm at ss_cold, 17.50 dBm at ss_hot and 18.00 dBm at ff_hot
(tone bench, one run a corner while designing).

A drain strip's current now runs up to 2.5 um along its diffusion to the nearest contact stack.
At 114 ohm a square (126 at res_high) that is about 4 ohm a unit side in series with each cascode
drain, which the C-only extraction does not carry. The schematic tone bench with 4.4 ohm added in
series with every cascode drain gave OP1dB 17.36 dBm and PAE 33.9% at ss_hot (17.49 dBm and 35.0%
without), and 17.90 dBm and 32.9% at ff_hot (18.00 dBm and 34.0% without), in scratch copies of
pa_unit.

Stress on the extraction
------------------------

Magic does not keep each device's drain and source in the schematic's order. pa.stress rates a
5 V device's Vgs at 5.5 V and its Vgd at 10.5 V, so a device written drain for source is judged
against the tighter rating on the wrong pair. On the redrawn core the stress bench read 0.08 V at
ff_hot from one such cascode (0.39 V with the drain the right way round), so pa/netlist.py now takes each
merged device's drain from the schematic, with the inner nets named as Magic names them.
