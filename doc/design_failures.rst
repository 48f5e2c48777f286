Design failures
===============

Each note gives what failed in simulation on the way to the present design, its cause and the fix.
Unless a note says otherwise, every figure here is from the schematic, from a run of ``signoff sim
signoff/pa.toml BENCH --corner tt`` of the bench that the note names, on the design as it stood at
that step.

Input device out of Vds at full drive
-------------------------------------

With 200 um cascodes and vcas at 1.37 V the input drains (midp, midn) fell to 0.10 V at +8 dBm and
OP1dB was 10.3 dBm (tone bench). The cascode ran at a high overdrive at the 30 mA peak, so the input
device left saturation first. The cascodes were doubled to 400 um (40 fingers of 10 um) and the drain
coil retuned from 3.2 nH to 2.6 nH for the larger drain capacitance. The least input Vds at the OP1dB
step is now above 0.27 V.

The cascode's device comment then gave the first-cut gm/ID sizing, 354 um for a 4.3 mA peak at
0.3 V overdrive rounded to 40 fingers of 10 um, and the input device's gave the sizing's vbias of
0.82 V. ``python3 -m pa.sizing --tables build/gmid`` on today's tables gives 348 um and 0.8205 V
for a single device at 20 uA/um, while the amplifier's own vbias at tt is 0.811 V (tone bench
operating point, extracted core, commit 8542206), and the comments now give those.

Input match stopped short of the gates
--------------------------------------

The first input L-network reached only 150 ohm differential and S11 was -10.6 dB (ac bench), because the gate
capacitance of 63 input fingers is large beside the network's own shunt element. A 0.2 pF MIM from
each gate to vss and a 5.5 nH series coil (from 4.5 nH) bring S11 to -26 dB at 2.45 GHz (ac bench).

Early compression at a high bias density
----------------------------------------

At about 1.3 mA a side per unit the gain sagged gradually from about -12 dBm input, long before the
drain knee, and OP1dB fell below 13 dBm (tone bench). At about 20 uA/um the class-AB gain expansion cancels that
sag. The input device was widened to nine 6 um fingers so that the unit's current lands at that
density, and OP1dB moves by about 1 dB for every 5 mV of vbias, which makes the replica ratio in
pa_bias a first-order part of the RF design.

Scratch runs disagreed with sign-off
------------------------------------

Plain ``ngspice -b`` gave 0.8 dB less gain than the sign-off run of the same ac deck, because the
sign-off runs set ``ngbehavior=hsa`` in their start-up file and the kit's models read differently
without it. Scratch decks now carry the same setting.

Reference current read low in scratch runs
------------------------------------------

For the same reason the res_high_po resistor of the constant-gm reference read differently in plain
scratch runs, and Iref came out 12% above them in the startup bench. Every bias value was retuned from
sign-off runs.

Unit current off the replica ratio
----------------------------------

With the vbias replica at a geometric 1/8 of the unit's input device, the unit drew 1.27 mA a side
instead of 1.1 mA (idle bench). The replica's drain sits at its gate, well above the unit's input drain, and at
L = 0.15 um the current depends on the drain through DIBL. The replica was set at 5 Iref with a
6.6 um finger, which puts the unit near 20 uA/um (about 1.0 mA a side) and OP1dB at 15.2 dBm (tone bench).

Reference kicked by cas_en
--------------------------

When cas_en rose, the mirror drains that had floated up to VDDPA through their series switches
coupled a +9% step into pgate through the triode Cgd, and settle_ns read 309 ns (startup bench). A 2 pF capacitor
on pgate only traded the kick for an overshoot with a slow tail (181 ns). Steering PMOS devices now
dump the mirror currents to vss while cas_en is low, so the drains never float, and 0.25 pF on
pgate holds the remaining kick near 1%.

vcas droop when every cell turns on
-----------------------------------

pa_enable first ramped a cascode gate in about 10 ns and asked vcas for about 20 mA, and vcas fell
333 mV when all seven units switched together (startup bench). Doubling the 5 pF reservoir barely helped. The
pull-up of the switch driver was lengthened to L = 18 um, so cg ramps in 60 to 95 ns and the droop
is 26 mV at typical (startup bench).

vcas too high with a diode replica
----------------------------------

The first vcas stack used a diode-connected input replica under the cascode replica and put vcas
at 1.75 V (startup bench), which raises the drain knee and costs output swing. A res_high_po knee
resistor replaced the diode, which sets vcas near 1.5 V.

Input inverters at their full rating
------------------------------------

The input inverters of the level shifters were nfet_01v8 on VDD18, whose Vds then equals VDD18.
At ff_hot (1.95 V) that is exactly the device's rating, with no margin for ringing. They are now
nfet_g5v0d10v5, like the inverter's PMOS.

Sequencer bits reversed in d_cosim
----------------------------------

d_cosim with Icarus maps the first node of a bracketed list to the most significant bit of the
port. The first wake deck listed the least significant bit first, so reset never reached the
sequencer and every output stayed unknown. The deck lists the most significant bit first.

Clock gate unknown at reset
---------------------------

A reset that starts low without a falling edge left the clock gate's enable unknown in Icarus, and
the gated flip-flops never saw a clean edge. The gate now opens while reset is asserted, so every
output is defined 30 ns after time zero. Since the reset synchroniser was added, the gate opens on
the synchronised reset, which the pin asserts at once.

Gain sag at ss_hot from a starved input device
----------------------------------------------

With vbias and vcas forced from sources in a scratch copy of the tone bench at ss_hot, vcas alone
moved OP1dB from 11.7 dBm (1.35 V) to 16.6 dBm (1.65 V) at vbias 0.80 V, and Psat from 16.2 to
18.4 dBm. The first cut's vcas was 1.30 V at ss_hot, so the input drains sat near 0.39 V at
quiescent and the input devices fell into triode at every current peak. The bias density alone
could not close ss_hot. vcas now sits at 1.60 V there (startup bench, ``vcas_v``).

vcas held down by the follower's headroom
-----------------------------------------

The follower copy XMR2 and the follower XMF1 were 5 V nfets with their sources at vcas, and body
effect gave them 1.26 V of Vgs. At 3.0 V that left the stack's current source about 0.2 V, and
vcas read 1.36 V at ss_hot and 1.38 V at ss_cold while rcas was higher (tone bench run log). Both
are now native devices (0.82 V of Vgs at L = 2 um). The follower's output device XMF2 also needed
less Vsg, and was widened from 60 um to 180 um.

Droop after the native follower
-------------------------------

With an 8 um native XMF1 the follower's gain fell and vcas drooped 200 to 230 mV when all seven
units switched on (startup bench, ``vcas_droop_mv``). A 32 um XMF1 and the 180 um XMF2 bring it
to 8 mV at tt, 17 mV at ss_hot and 12 mV at ff_hot. At ss_cold it is still 111 mV, because vcas
there is highest while the follower's headroom is least. A 300 um XMF2 gave 79 mV at ss_cold but
slowed vcas at ss_hot to 59 ns, and was not kept.

Native follower leakage in power-down
-------------------------------------

In power-down XMF1 sits with its gate and source at 0 V and its drain pulled to VDDPA. An 8 um by
1 um native device leaked 1.27 uA at ff_hot in a scratch deck, against 0.21 uA at L = 2 um, so both
native devices are drawn at L = 2 um. ``ipd_ua`` is 0.96 uA at ff_hot (idle bench).

Constant-gm current over the corners
------------------------------------

The first cut's constant-gm reference gave 17.2 uA at ss_cold, 29.3 uA at tt, 30.4 uA at ss_hot
and 47.8 uA at ff_hot (startup bench, ``iref_ua``), while the input device's flattest AM-AM sits
near one current density at every corner. The Vgs of a wide 5 V nfet over a res_high_po resistor
gives 25.7 to 31.1 uA over the same corners, because the threshold and the resistor fall and rise
together with process.

Replica fault no longer caught
------------------------------

The planted fault that drew the old replica at L = 0.5 um raised the quiescent power of the new
cascoded replica only to 78.8 mW at tt (idle bench), under the 80 mW row. The new replica's
current is set by its mirror and its drain by the cascode, so the length slip moves vbias less.
The fault now leaves the replica at one finger instead of three, which gives 108.8 mW.

Stress over the wake-up took too long
-------------------------------------

The first stress_wake deck kept every node over 1.5 us and wrote 650 MB in 7 minutes at tt. The
5 V devices kept more than 1.6 V of margin in that run, so the deck keeps only the nodes of the
thin devices and the MIMs, which the post script rates alone, and runs for 1 us.

Flattest bias found in deep strong inversion
--------------------------------------------

The first search for the flattest AM-AM took the bias with the least gain deviation over the
whole table, and at ss_cold it picked 1.5 V, where velocity saturation flattens the gain far past
any class-AB point. The search now scans up from low bias and stops where expansion turns into
compression (``make gmid``).

vcas follower ringing at light load
-----------------------------------

The loop bench gave the vcas follower 18.4 degrees of phase margin at tt with no cell on, 26.8
degrees with the 1x cell and 50.9 degrees with every cell on. The pole at the follower's drive node
(fdrv, mostly the gate of XMF2) lies near 55 MHz, below the 240 MHz crossover that 5 pF at vcas
gives. The full load fares better because each cg bypass sits behind its enable switch, and that
series resistance adds a zero.

We tried the other levers in a scratch copy of the loop and startup decks with the sizes as
parameters. A larger bare capacitor helped little (27 degrees with no cell at 20 pF) and lowered
the full-load margin. A series RC from fdrv to VDDPA lifted the margin above 60 degrees but raised
the droop from 28 mV to 47 mV at tt, because it takes loop gain from the band of the cell
switch-on.

XCV was given a series res_high_po of about 230 ohm and grew from 5 pF to 7.2 pF. Its zero near
100 MHz gives the light loads the same phase lead. The least margin is now 62.5 degrees at tt and
64.2 degrees at ss_cold (loop bench), the droop is unchanged, and vcas settles within 1% in 5.4 ns
at tt instead of 17.7 ns because the ringing after cas_en is gone (startup bench).

Loop margin after the wider follower
------------------------------------

With the native XMF1 and the 180 um XMF2 the loop bench fell to 44.9 degrees at tt and 32.5 degrees
at ff_hot with every cell on, because the wider XMF2 loads the drive node. A larger series
resistor (460 ohm) gained 3 degrees, a 120 um XMF2 gained 6 degrees at ff_hot but raised the ss_cold
droop to 143 mV, and a Miller capacitor from the drive node to vcas made it worse at every corner.
XCV grew to 39 pF (140 um) behind the 230 ohm resistor. The least margin is now 46.4 degrees at
ff_hot, 54.9 at tt and 69.4 at ss_hot, and the ss_cold droop fell to 98 mV (loop and startup
benches).

Extracted cascodes unstable above the band
------------------------------------------

On the first extraction of pa_core, mu was negative at every corner (least -2.55 at tt) and
The magnitude of S22 rose above 1 from 3 GHz up, in both the differential and the common mode. Each cascode drain
strip ran 10 um between two source strips, with a met1 drain strip and a met2 riser over it, and
Magic gave 42 fF a unit side from the drains to the cascode sources. A cascode whose source node
holds Cs and couples to its drain through Cds has an output conductance of about
-w^2 Cds Cs gm / (gm^2 + w^2 Ct^2), so the 294 fF a side outweighed every loss at the drains. The
same capacitor added to the schematic's pa_unit reproduced it: 10 fF a unit side kept mu at 1.0012
at tt, 20 fF gave -1.08 and 42 fF -1.82 (sp bench, scratch copies). Damping networks at the drains
and cross-coupled neutralising capacitors were tried on the schematic with 42 fF: the
neutralisation mended the differential mode but doubled the common-mode coupling (mu -1.44).

Small extractions of one drain strip between two source strips (Magic, scratch layouts) showed that
the metal climbing from the drain, not the li, carried most of it: met1 strips or pads beside the
met1 source strips, and the riser's fringe down to them. The cascode now meets each drain strip
at two contact stacks only (licon to via3), climbs on a met4 riser, and a met2 strip on the cascode
gate lies over each met1 source strip. The coupling fell to 7.4 fF a unit side, and the extracted
macro keeps mu at 1.0008 to 1.0012 at every corner, as the schematic does (sp bench,
extracted/pa_extracted.toml). A drain strip's current now runs up to 2.5 um along its diffusion to
the nearest stack, an estimated 4 ohm a unit side (114 ohm a square for the 5 V n+ diffusion at tt, 126 at res_high) that the C-only extraction does not carry.

Sequencer clock tree in power-down
----------------------------------

The first routed pa_seq put ``ipd_ua`` at 22.2 uA at ff_hot against the specification's 10 uA
(idle bench, extracted pa_core with the flow's routed sequencer in the kit's cells, routed wiring
not included). The stock clock-tree settings had left nine clkbuf_8 on the ungated branch, which
keeps toggling in power-down: a root and a leaf to the clock gate, and for the two pd synchroniser
flops a chain of three delay buffers, two more roots and two leaves, which CTS added to balance
their latency against the flops behind the gate. With that balancing and the dummy loads turned off
(``-no_insertion_delay`` and ``-dont_use_dummy_load`` in CTS_ARGS), three clkbuf_8 were left and
the figure fell to 9.22 uA. The tree is now built from clkbuf_2 as well, and ``ipd_ua`` is 5.32 uA
at ff_hot. The skew between the two branches is repaired as hold on the data paths, and the worst
hold slack is 0.15 ns at the fast corner (``make flow``).

EVM missed from the cascodes' AM-PM
-----------------------------------

The first model bench runs gave 2.59% EVM at tt and 5.32% at ss_hot against the specification's
2.51% (``signoff sim signoff/pa.toml model``, commit ef1aa79, model fitted on the extracted core).
The model follows the transistors within 0.02 dB and 0.3 degrees, so the figure is the circuit's.
AM-PM sets it: between -20 and 0 dBm of drive the phase from source to output rises by 10.8
degrees at tt and 17 degrees at ss_hot. With the phase held flat the model gives 0.31% at tt, and
with the gain held flat 2.53%.

A scratch copy of the fitting deck at tt with the inner nodes saved put 2.0 degrees of the 10.8
between the source and the gates (3.3 degrees across the input network, less 1.3 at the source
resistors as the input impedance moves) and 8.8 degrees between the gates and the drains, of
which 6.9 degrees lie between the input drain (midp of xu4a) and the drain. Over the same drive the voltage at midp fell
from 3.9 to 6.5 dB below the gate voltage. The class-AB current rise raises the cascodes' gm, so
the pole that their transconductance makes with the capacitance at midp moves up and the drain
current lags the input device less. The 400 um cascodes that keep the input device in saturation
at full drive load midp heavily. ss_hot moves furthest.

We tried the bias first, feeding the vbias replica 10, 11 and 12 times Iref in place of 8 (XMP4 of
pa_bias) in scratch copies, with the model and tone benches on the extracted core:

============ ========== ============== ============================
replica feed EVM at tt  EVM at ss_hot  OP1dB (tone)
============ ========== ============== ============================
8 Iref       2.59%      5.32%          17.68 dBm at ss_cold
10 Iref      1.62%      3.24%          17.41 dBm at tt (model bench)
11 Iref      1.50%      2.71%          13.72 dBm at ss_cold
12 Iref      1.46%      2.42%          12.32 dBm at ss_cold
============ ========== ============== ============================

More current flattens the AM-PM, but the gain then falls from small signal and OP1dB drops fastest
at ss_cold, so no replica feed meets EVM at ss_hot and op1db_high at ss_cold together. ss_hot needs
the extra current and ss_cold does not, so a bias current that rises with temperature is the next
attempt.

Mended by three cuts together (scratch runs of ``signoff sim`` on the extracted core, then the
sign-off run of commit 098805c). Thin pfet capacitors on the gates (pa_gate_comp) turned the
gate's share from +2.0 to about -1.2 degrees. The output network, which the drawn drain's wiring
had detuned, was retuned to 2.2 nH and a 184 ohm load line, which cut 2.2 to 2.8 degrees. The
transistor reference feeds the replica 335 uA at ss_cold and 305 uA at ss_hot (startup bench),
1.35 and 1.48 times the first cut's 8 Iref there, and holds it against the resistor corner. With
the two other cuts, OP1dB at ss_cold stays at 14.9 dBm at that current, where 11 Iref had given
13.7 dBm on the first network. EVM was 1.9% or less at every corner in the scratch runs.

Reference slow to start
-----------------------

The first transistor reference used a 256/512 um pair of nfet_01v8 fingers at L = 2 um in weak
inversion. Its gate charge took the start-up kick 100 ns to lift, and the replica current settled
within 2% only 390 ns after bias_en at ss_hot (startup bench), past the 300 ns row. A pair of
96/192 um and a start-up kick of 1 um in place of 0.42 um settle in 103 to 207 ns. The smaller
pair sits less deep in weak inversion, so its current rose by about 15%, and XMP4 was cut from 24
to 19 fingers to hold the replica current.

vcas loop margin at ff_hot
--------------------------

With every cell on, the vcas loop kept 46.3 degrees at ff_hot (loop bench). Its phase sat near
-133 degrees from 30 MHz up, where the cascode-gate bypasses behind the enable switches load vcas.
A smaller or larger series resistor on the reservoir moved it by 1 to 2 degrees, and 39 to 57 pF
of reservoir by 1.7. Doubling the follower's sense branch to 4 Iref (XMP7 and XMF1 twice as wide)
lowered the drive node's resistance and gave 63 degrees at ff_hot and at least 70 elsewhere.

Stress bench lost a node
------------------------

When pa_bias_ref brought its reference loops out at port pairs, ngate moved up into pa_bias, and
the stress_wake post failed on the missing vector v(xdut.xbias.ngate). The bench saves only the
nodes of the rated devices, so its save list now names the moved node and the new reference's
nfet_01v8 nodes.

Start-up sense pumped past its rating
-------------------------------------

At ff, -40 C, 3.6 V with resistors low (the crossing ff_cold_high_vdd), the reference's start-up
sense device XMS8 (nfet_01v8) saw 1.98 V from drain to source about 178 ns into a wake-up, a
margin of -0.030 V (stress_wake bench, commit 8542206). XMS5 pulled qgate to vss, kgate undershot
and was then slewed up by the mirror to about 2.2 V while agate was still low, and the sense node
smid followed kgate through XMS7. smid also floats while agate rises, and the model pumps XMS8's
channel charge into it: 16 fingers of 2/2 um lifted it by 1.6 V in scratch decks of pa_bias alone.
XMS7's gate on vdd18 left smid resting at 1.56 V, pumped to 3.2 V at ff_hot_low_vdd, and a native
XMS7 on agate with the old XMS8 still reached 1.57 V (scratch). XMS7 is now a native device on
agate, so smid stays under agate, and XMS8 is a small nfet_01v8_lvt (8 um at L 0.5 um). The margin
at ff_cold_high_vdd is now 0.38 V, and the worst device of the bench is a core input device.

Mirror drains that followed VDDPA
---------------------------------

The replica current was 330.6, 354.5 and 363.1 uA at tt and 3.0, 3.3 and 3.6 V (startup bench,
commit 8542206). The native follower held XMQ1's drain one Vgs under qgate, so it followed VDDPA,
while XMQ2 and XMQ3 fed kgate and a diode above tgate at fixed levels. At 3.0 V XMQ3 also ran at
the edge of triode (Vds 0.80 to 1.04 V against a Vdsat of 0.84 to 1.07 V). The mirror now works
under three PMOS cascodes with one gate a native Vgs under qgate, so its drains sit at one level.
That needed headroom: the mirror moved to 2/8 um fingers (Vsg 1.60 V at tt against 2.15 V) and XMK1
to four times its width, which lowers kgate by 0.11 V at tt and 3.0 V (scratch operating points).
The replica current now moves under 1% from 3.0 to 3.6 V at every process and temperature.

Reference mismatch with an equal-Vds mirror
-------------------------------------------

With the chain six times wider at the same densities, the replica current's sigma over 30 samples
(ref_loop bench) was 1.1% at tt and ss_cold on the old mirror but 1.41% at tt and 1.90% at ss_cold
on the cascoded one. The old mirror's triode XMQ3 had degenerated the loop, and the equal-Vds
mirror leaves every device's threshold 1.3 to 2 times as much leverage, most at ss_cold (XMA3
-3.2%/mV, XMQ1 -2.6%/mV, from an operating-point sensitivity run). A 3% change of the XMQ3 ratio
moved the current by 12%, and the sensitivity did not depend on that ratio. The loop is now twelve
times the width its current needs at the same densities, which gives 0.8 to 1.3% at the locked
corners. The chain then draws 1.97 mA from VDDPA at tt, so the step from six to twelve times costs
about 3.3 mW (operating point of pa_bias alone at tt in a scratch deck, commit 8dc1c83).

Overshoot of the enlarged reference at start-up
-----------------------------------------------

At twelve times the width the reference settled in 224 to 280 ns at the locked corners and up to
295 ns at ss_hot_rc_low with various kick sizes (startup bench). Nothing flowed for 60 to 100 ns
after bias_en, and the kick then pulled qgate below its final value until agate, about 59 pF of
gate, reached the sense threshold, which left XMA2 at up to 2.3 times its final current. The loop
then returned with a time constant of about 60 ns. Scratch decks showed that this tail belongs to
the reference loop itself, not to the follower: a doubled to eight-fold follower and XCD at 0.7 to
1 times its area left it at 162 to 171 ns for a 30 uA disturbance at ss_cold, and a halved XCD
made the loop unstable. Moving XCD across the follower (qdrn to qgate, three times its area) cut
that recovery to 108 ns and keeps 64 to 76 degrees of phase margin, and a narrow qdrn pull-down
(XMS11, 4 um) ends the kick with qdrn near its working level, since qdrn held at vss has to
recharge XCD after the release while qgate keeps falling. The reference now settles in 105 to 186
ns at every corner, crossing, supply end and temperature end tried.

Fast corners at too high a density
----------------------------------

On the linearity revision OP1dB was 14.22 dBm at ff_hot and 13.53 dBm at ff_hot_low_vdd, and over
30 mismatch samples at ff_hot_low_vdd the mean less three sigma was 12.93 dBm (tone bench). A sweep
of the replica scale at each corner (XMP4 from 12 to 20 fingers, scratch copies) showed that ff at
85 C and 3.0 V needs at most about 295 uA for 14.5 dBm while ss_hot needs 294 to 309 uA for EVM and
OP1dB together, so the fast corners had to run at about 0.83 of ss's density. The transistor
reference's current follows the nfet's specific current and is higher at ff. A thin-nfet threshold
table (scratch operating points at 1 uA and 42 uA) showed that the 01v8 nfet's threshold moves least
of the kit's devices from ss to ff, and the lvt nfet's about 9 mV more at L 2 um and 60 mV more at
the unit's density and length. One third of the replica's width is now nfet_01v8_lvt, so the units
at ff draw 0.97 times their ss current at 85 C and 3.0 V, against 1.17 times before (core bench).
An all-lvt replica gave the fast corners about 0.77 of ss, but it would have put tt under the
lowest density at which the sweep met EVM there.

Replica fault no longer caught after the lvt split
--------------------------------------------------

The planted fault replica_width drew XMR1 with one 6 um finger in place of two. With the lvt part
beside it the replica density rose only 1.5 times and the quiescent power at tt went to 64.0 mW,
inside the 80 mW row (idle bench), so the fault was no longer caught. The planted slip is now
XMP4's finger count typed as 84 for 24 (fault replica_scale), which gives 183 mW.

OP1dB at ss_hot with capacitors low
-----------------------------------

The 14.5 dBm OP1dB design target is met at every locked corner but not at the crossing
ss_hot_rc_low (ss, 3.0 V, 85 C, resistors and capacitors low), where the tone bench gives 13.87 dBm
against 14.73 dBm at ss_hot (``make crossings`` on commit 8f85eb4). The replica current is the same
at both (388.5 uA), so the loss is the networks' capacitor corner. Four copies of that commit were
run with ``signoff sim crossings/pa_crossings.toml tone model --corner ss_hot_rc_low,ss_hot``:

.. list-table::
   :header-rows: 1

   * - copy
     - OP1dB at ss_hot_rc_low
     - OP1dB at ss_hot
     - EVM at ss_hot
   * - as built (XMP4 24 fingers, series MIMs 28 um)
     - 13.87 dBm
     - 14.73 dBm
     - 1.92%
   * - XMP4 26 fingers (8% more density)
     - 12.79 dBm
     - 13.42 dBm
     - 1.83%
   * - XMP4 22 fingers (8% less density)
     - 14.43 dBm
     - 15.75 dBm
     - 2.21%
   * - series MIMs 29.4 um (10% more capacitance, a lower load line)
     - 14.02 dBm
     - 14.94 dBm
     - 2.02%
   * - XMP4 25 fingers and series MIMs 29 um
     - 13.40 dBm
     - 14.44 dBm
     - 1.92%

At ss the density trades OP1dB against EVM: less density raises OP1dB but takes ss_hot's EVM past
the 2.0% design target before ss_hot_rc_low reaches 14.5 dBm, and a lower load line does the same
for a smaller gain. No copy met both targets, so the design is unchanged, and the OP1dB target at
that crossing stands in ``signoff/pending`` with 13.87 dBm, over the specification's 13 dBm.

Mode step under 3 dB with the first densities
---------------------------------------------

With low mode at 2 times and medium at 0.67 times high mode's density, medium mode's gain stood
only 2.0 dB over low mode's at tt, 2.1 dB at ff_hot, 2.5 dB at ss_hot and 2.9 dB at ss_cold (ac
bench at every locked corner, extracted core), under the specification's 3 dB mode step. Low mode
was brought down to 1.83 times and medium up to 0.81 and then 0.92 times, which leaves a step of
about 4.8 dB (Design notes, section The mode-set bias).

Gain dip through a mode step
----------------------------

The first mode-set bias had a 9 um replica segment on cg2, a current step on cg2 and one on cg4,
and pa_enable's 10 um cg pull-down. Through the medium to low step the gain fell 3.7 dB under low
mode's settled gain at tt, and 2.7 dB through the high to low step (wake bench, row
mode_step_gain, 1 dB). cg2 fell in about 3 ns, the 2x cells stopped at once, and vbias took about
5 ns a time constant to rise to low mode's level, so the 1x unit ran at medium mode's density for
several windows. The current step on cg2 made it worse, because its native switch opened near
1.2 V, before the cascodes, and pulled vbias the wrong way first.

Runs on copies, all at tt: a 1 um pull-down alone gave 2.39 dB; with the cg2 current step folded
into a second segment as well, 1.37 dB, and 0.91 dB on the way up from low to medium; pull-downs
of 0.5 um, and of 0.42 um at L 1 um, let cg4 fall so slowly that the 4x cells still conducted in
medium mode's settled window (medium read 8.60 and 12.47 dB against 7.68 dB). The fix is the
second segment, a replica twice as wide at the same densities (a faster loop) and the 1 um
pull-down: 0.82, 0.88, 0.60 and 0.57 dB at tt, ss_cold, ss_hot and ff_hot (wake bench on a copy
equal to commit 3229245).

Medium-mode PAE at 3 dBm
------------------------

The 8% stretch row pae_medium stayed near 4.3% at tt at every medium density tried: 4.30, 4.31,
4.37 and 4.38% at 0.72, 0.81, 0.89 and 1.0 times high mode's density (tone_med bench on copies of
commit e8cd132), against 4.45% before the modes had densities of their own. At 3 dBm the three
units already run deep in class AB, and the supply rises from 24 mW quiescent to about 38 mW, so a
lower quiescent buys little. Reaching 8% would take about 20 mW of supply at 3 dBm with 7 dB of
gain, less than the quiescent alone at any density that keeps the 3 dB mode step, and medium
mode's EVM at 3 dBm is 4.4% at tt anyway (model_med), over the specification's 2.51%. The row
stays open in ``signoff/pending``.

Wake bench settled window inside a cg fall
------------------------------------------

With the 1 um cg pull-down, cg4 falls over about 60 ns at ss_hot, and the wake bench's 275 ns
hold after a step that turns cells off no longer covered the sequencer's filter, the fall and the
100 ns settled window. In the sign-off run of commit db2a003 the gain still moved by 2.16 dB
inside medium mode's settled window at ss_hot and by 0.11 dB at tt, so the settled medium gain and
that step's excursion were read off a moving trace, although every row passed. The holds are now
375 ns when cells turn off (425 ns through 11), and the post script fails any settled window whose
gain moves by more than 0.05 dB.

vcas up with bias_en
--------------------

One vcas replica stack served both the vbias replica (rcas) and the follower's gate (fgate), and
bias_en enabled it, so that rcas was defined before cas_en (R19). With bias_en high and cas_en low,
XMF1 then had 2.3 V on its gate and vcas at its source, pulled fdrv down against the 1 um off
clamp XMP9, and XMF2 lifted vcas against the 4 um pull-down XMN7. The follower regulated as soon
as the bias came up, and cas_en did almost nothing. Before cas_en vcas read 1.80 V at tt, 1.56 V at ss_cold, 1.64 V
at ss_hot and 1.92 V at ff_hot, and cas_en moved it by 9 to 96 mV (startup bench, rows
vcas_before_cas and vcas_cas_step, ``signoff sim`` at each corner on commit 11cd042). Every figure
in this note is from the extracted pa_core with the other blocks from their schematics, at the
corner that it names. The startup bench's ``vcas_settle_ns`` had
not shown it, because vcas was already within 1% when cas_en rose.

- A 40 um pfet switch on cenb in XMF1's drain met both rows, but at ss_cold XMF1 already works
  with 68 mV of Vds, and the switch took another 94 mV (node voltages from a copy of the startup
  deck at ss_cold). vcas fell from 1.658 to 1.585 V, the droop when every unit switches on rose
  from 83 to 151 mV and its recovery from 157 to 185 ns. It was not kept.
- The fix is a second, equal stack for the follower's gate that cas_en enables, while the bias_en
  stack keeps rcas alone. The loop's phase margin at ff_hot then fell from 63.0 to 54.1 degrees,
  because fcas lacked the load of XMC1's gate that rcas carries, and a 0.2 pF MIM on fcas (XCF)
  gives 64.1 degrees (loop bench).
