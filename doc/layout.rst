Layout of pa_core
=================

pa_core is drawn by ``layout/pa_core.py`` with gdstk, from plain rectangles on the kit's layers and
the kit's periphery rules. ``make gds`` writes ``build/gds/pa_core.gds``, and ``make png`` renders
``doc/pa_core_layout.png`` from it with KLayout.

.. image:: pa_core_layout.png

The gate compensation capacitors (pa_gate_comp) are not in the core. They load the shared gate
nets gp and gn, which the core's met1 gate bus carries the length of the row, so they sit at the
gate feed beside the input network and the unit is unchanged. The core was therefore not redrawn
for the linearity work, and its drawing, extraction and sign-off below still hold.

Floorplan
---------

The seven units sit in one row in the order 4 2 4 1 4 2 4 (xu4a xu2a xu4b xu1 xu4c xu2b xu4d), with
a dummy unit at each end. The row's horizontal axis is the line of symmetry: the P half of every
unit is drawn above it and the N half is its exact mirror below, so both halves have the same drain,
gate and midpoint wires. The three enable drivers are stacked to the right of the row, xen2 at the
top, xen4 in the middle and xen1 at the bottom.

A unit column holds, from the axis outwards:

- its cap_mim_m3_1, centred on the axis, with the met3 source band (vss) as the bottom plate and a
  met4 top plate (cg)
- the met2 source bar of the input device, joined to the band by a via2 array
- the met1 gate bus (gp or gn), which runs the length of the row over the input devices' gate bars
- the nfet_01v8 input device, its fingers sharing diffusion
- the met1 midpoint bar (midp or midn), above a p-tap strip that runs the length of the row
- the nfet_g5v0d10v5 cascode inside hvi, its gate bar on the outer side
- the met3 drain bus (outp or outn), reached by a met4 riser from each cascode drain strip

The cascode's drain strips carry no metal along the finger. Each meets the diffusion at two contact
stacks (licon, mcon, via1, via2 and via3 with a pad on every metal), 5 um apart, and a met4 riser
climbs from them to the drain bus, where a via3 column drops to it. Each met1 source strip of the
cascode has a met2 strip on the cascode gate over it, between it and the risers; those strips join
on met2 along the gate's met1 bar and drop to it through via1. The first drawing ran a met1 strip
and a met2 riser along every drain strip, which put 42 fF a unit side between the drains and the
cascode sources and made the extracted cascodes' output conductance negative above 3 GHz (Extracted
core, section Stability of the first drawing).
Magic now gives 7.4 fF.

The cascode gate bar of each half reaches the MIM's top plate through a via stack beside the cascode
and a met4 strap across the column. The cg1, cg2 and cg4 buses run on met5 over the MIMs, on the
axis, and drop to each unit's top plate and to each driver's cg output through via4.

A dummy unit has the same input device and cascode (with met2 risers to a met2 drain bar in place of
the met4 ones, and no shields), with drain, gate and source all tied to vss by a met1 strap at its side, so LVS drops it as a shorted dummy and the schematic needs no change. It has
no MIM. The tap strips reach vss metal through the dummies' midpoint bars.

Each driver places its devices in one row, grouped by well (the vdd18 nwell of XMP0, the vddpa nwell
of the other pFETs, then the nFETs), with body taps below and a channel of met2 tracks above, one
track per net. vss, vcas, vddpa and vdd18 join the three drivers through met3 straps at the ends of
the stack, and the vss strap meets the source band.

The finger counts, finger widths, lengths and MIM size of the unit are constants at the top of the
script, and the driver's devices are read from ``ip/pa_enable.spice``, so the core redraws from
those alone.

Ports
-----

Every port is labelled on metal in the top cell.

======= ===== =========================================
port    layer where
======= ===== =========================================
outp    met3  upper drain bus
outn    met3  lower drain bus
gp      met1  upper gate bus
gn      met1  lower gate bus
en1     met2  en track of xen1
en2     met2  en track of xen2
en4     met2  en track of xen4
cg2     met5  cascode gate bus of the 2x cells
cg4     met5  cascode gate bus of the 4x cells
vcas    met3  strap right of the drivers
vdd18   met3  strap right of the drivers
vddpa   met3  strap right of the drivers
vss     met3  source band on the axis
======= ===== =========================================

The inner nodes xu4a_midp to xu4d_midn are labelled on their midpoint bars (met1), and cg1 on its
met5 bus, so they keep their names in an extraction that does not match.

Buses and electromigration
--------------------------

The limits are the kit's DC current densities at Tj 90 C from its tech LEF
(``sky130_fd_sc_hd__nom.tlef``): 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.36 mA
per mcon, 0.29 mA per via and 0.48 mA per via2 and via3. We sized for 25 mA DC a side at full drive, which is 3.6 mA a
side for each unit. The tone bench later read 31 mA a side at full drive at tt on the schematic,
within the drain bus's 54 mA. The 55 mA peak is checked against the RMS limits (6.1 mA/um on met1 and met2,
14.9 mA/um on met3), which are more than twice the DC ones.

============================= ===== ====== ========== =========================
conductor                     layer width  current    DC limit at that width
============================= ===== ====== ========== =========================
drain bus, a side             met3  8 um   25 mA      54 mA
source band, both sides       met3  38 um  50 mA      258 mA
cascode drain riser           met4  0.4 um 0.18 mA    2.7 mA
cascode drain contact stack   cuts  1 each 0.09 mA    0.29 mA (via1)
drain via3 column, a riser    via3  9      0.18 mA    4.3 mA
input source bar, unit side   met2  2 um   3.6 mA     5.6 mA
midpoint bar, unit side       met1  1.2 um 1.8 mA     3.4 mA
input source strip            met1  0.31   0.72 mA    0.87 mA, with 0.6 um met2
                                    um                over it
source via2 array, unit side  via2  44     3.6 mA     21 mA
============================= ===== ====== ========== =========================

The midpoint bar carries at most half of a unit side's current across any section, since the
cascode feeds it along its whole width and the input device takes it out near the middle.

Size and run times
------------------

The core is 416.25 um by 95.7 um (39,835 um2 as signoff reports it in ``make signoff`` on commit
27a6dcd), with a unit column 35.2 um wide. Magic extracts 2.93 pF of wiring capacitance in all in
that run (3.34 pF with the first drain straps).

Sign-off
--------

``signoff run signoff/pa_core.toml`` ends SIGNOFF PASS in ``make signoff`` on commit 27a6dcd: zero
violations in the kit's KLayout deck (one thread) and in Magic's full rules, LVS matches 77 devices
and 13 ports, pex writes the netlist with 2.93 pF of wiring, the planted fault is caught by LVS, and
the row half_balance holds at every corner. Its bench, ``benches/core.sp``, biases the
extracted core from pa_bias and the gate feeds of pa_match_in, holds the drains at VDDPA through
ammeters and compares the halves' short-circuit transconductance at 2.45 GHz. The extracted halves
differ by under 1e-11 dB in that run. The lock check passes with the note that the configuration
includes no locked limits file.

The planted fault ``tests/faults/drain_via3.patch`` leaves out the via3 columns between the N-half
drain risers of xu2b and outn, so that half's cascode drains float.

With the first drain straps (a met1 strip and a met2 riser along each drain strip), two other size sets were drawn and checked with ``signoff run signoff/pa_core.toml --only
drc,lvs,pex`` in a scratch copy whose pa_unit.spice carried the same sizes: 16 input fingers, 64
cascode fingers and a 40 um by 28 um MIM (the row met too), and 13 input fingers of 4.5 um, 51
cascode fingers of 12 um and a 46 um by 30 um MIM. Both passed DRC and LVS.

A p-tap strip lies between the input device and the cascode only, so a cascode finger wider than
about 14 um would break the kit's 15 um latch-up reach (LU.2) and need a second strip.

Design failures
---------------

Each entry gives what failed, the cause, the fix, and the run that showed it.

Dummy tap reached vss only through the substrate
    lvs failed with "the device at (32.245, 33.35) reaches the rest of its net only through the
    well or substrate" in ``signoff run signoff/pa_core.toml --only drc,lvs,pex -j 1``. The dummy's
    midpoint bar, which carries the mcons to the tap strip, stopped at the cascode's edge and missed
    the dummy's vss strap. The bar now runs on to the strap.

Magic misread via3 beside via4
    The same run failed Magic's rule "MiM cap contact width < 0.32um (via3.1 + 2 * via3.4)" six
    times, at (86.28, 3), (88.13, 3) and (156.68, -3) and more. A via3 of the top plate's 2 um grid
    touched a via4 that drops from a met5 cg bus. The via3 grid now leaves out the rows under the
    met5 buses.

Drain to cascode-source wiring
    On the extracted core each drain carries 529 fF of wiring where the estimate had 120 fF, 295 fF
    of it to the cascodes' sources (42 fF a unit side), because each drain strip runs 10 um beside
    two source strips. The macro then missed the stability row. Extracted core gives the runs
    and what was tried, and the drain straps were redrawn (section Floorplan).

The macro on the extracted core
-------------------------------

``make extract`` runs ``signoff extract signoff/pa_core.toml pa_core`` and merges each device's
parallel fingers into one multi-finger device (pa/netlist.py), which turns the 933 MOSFETs of the
extraction of commit 27a6dcd back into 70 and brings a bench's run time near the schematic's. Finger
by finger, the wake bench took 30 minutes at tt. The extracted net names differ from the schematic's
(xu4a_midp for xu4a.midp), so the decks save both spellings and ``pa.tone`` matches either. The runs
on the extracted core and their figures are in the Extracted core note.
