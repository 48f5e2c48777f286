The macro on the extracted core
===============================

pa_core is drawn and passes DRC, LVS and extraction in signoff/pa_core.toml. The locked rows of
signoff/pa.toml still run on the schematic of pa_core, because on its extraction the macro misses
the stability row and, at two corners, OP1dB and PAE. This note gives every bench of
signoff/pa.toml on the extraction, and what was tried.

The runs
--------

``make extracted-runs`` runs every bench of signoff/pa.toml at the four corners through
extracted/pa_extracted.toml, which includes signoff/pa.toml and gives pa_core its layout and the
extraction of ``make extract`` (Magic's, with each device's parallel fingers merged into one
multi-finger device by pa/netlist.py). The estimated bus loads of the schematic are left out there,
because the extraction carries the buses' own capacitance. Each corner's command was

::

    signoff sim extracted/pa_extracted.toml ac sp tone tone_med stress stress_wake wake idle startup loop --corner C --samples 0 -j 1 --out build/extracted_runs/C

Every figure below is from the extracted core, read from those logs. No mismatch was run on it.
stress_wake failed at every corner in that run, because its deck did not yet keep the node of the
vcas reservoir's series resistor. Once the deck kept it, stress_wake was run again at each corner
with ``signoff sim extracted/pa_extracted.toml stress_wake --corner C --samples 0 -j 1 --out
build/exsw_C``.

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

Stability
---------

On the extraction the macro's output shows |S22| above 1 from 3 GHz up in high mode (1.026 at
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

None holds mu at 1. The fix belongs in the cascode's strap layout (shorter overlap of the drain and
source straps along the fingers) or in a stabilising network that is lossless at 2.45 GHz, and is
open.

Stress on the extraction
------------------------

Magic does not keep each device's drain and source in the schematic's order, and pa/netlist.py
keeps the first finger's order when it merges. pa.stress rates a 5 V device's Vgs at 5.5 V and its
Vgd at 10.5 V, so a swapped device is judged against the tighter rating on the wrong pair. That can
only read low, and the margins above are set by the thin devices, whose ratings are the same both
ways round.

OP1dB and PAE
-------------

At ff_hot and ss_cold the extracted core compresses early (9.06 and 12.23 dBm), while tt and
ss_hot keep 16 dBm. The same negative conductance loads the drains near the band, and the extra
drain capacitance detunes the drain coils, which were tuned for the estimated 120 fF. These misses
were not worked on apart from the stability trials above, and are open in ``signoff/pending``.
