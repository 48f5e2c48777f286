Design notes
============

troika_pa's high-mode path is an input pi-network, seven cascode units on shared gates and drains,
and an output L-network. pa_bias sets the input devices' bias and the cascode gates, pa_gate_comp
holds the gate network's phase against drive, and pa_seq brings the blocks up in order. Each
section below gives a block as it stands and why it is so. Figures with no other run named are from
the ``make signoff`` run on commit 27a6dcd (extracted core of pa_core, the other blocks from their
schematics), called the sign-off run below. The investigations that led here are under History at
the end.

pa_unit
-------

Each side of a unit is an nfet_01v8 input device of 54 um (nine 6 um fingers at L 0.15 um) under
an nfet_g5v0d10v5 cascode of 400 um (40 fingers of 10 um at L 0.5 um). The two cascodes share
their gate cg, whose 2 pF MIM to vss holds it against the second harmonic, while the differential
signal cancels there.

- The input width comes from the gm/ID sizing (``make gmid``) at about 20 uA/um, where the
  class-AB expansion cancels the gradual gain sag of a higher density (Design failures, section
  Early compression at a high bias density). The transistor reference sets the density that the
  units run at: in high mode the seven units draw 6.13 mA a side at tt, 16.2 uA/um, 6.24 mA at
  ss_cold, 6.51 mA at ss_hot and 6.46 mA at ff_hot (core bench of the sign-off run's ``signoff run
  signoff/pa_core.toml``), and vbias is given under The reference below. On commit 8542206 they
  drew 7.89 mA a side at tt (20.9 uA/um). The lvt part of the replica now lowers the density, most
  at the fast corners, where OP1dB had the least margin under mismatch (R35).
- The cascode width keeps the input device in saturation at the current peaks of full drive. The
  gm/ID sizing gives 348 um, and 200 um had let the input drains fall to 0.10 V (Design failures,
  section Input device out of Vds at full drive). The least input-device Vds at the OP1dB step is
  0.32 V at tt and 0.27 V at ff_hot (tone bench, sign-off run).
- The cascode's gate-source and source junction capacitance make up most of the cascode source
  node, whose pole sets most of the AM-PM (Linearity analysis). The width is held by the peak
  current, so it is no free lever there (R32).

pa_enable
---------

pa_enable shifts a cell's enable from VDD18 to VDDPA and ties the cell's cg to vcas (on) or to vss
(off). Every device is a 5 V device, the input inverter too, because VDD18 at 1.95 V would sit at
the full rating of an nfet_01v8. The cross-coupled latch has a weak keeper (XMK) and pull-down
(XMX), so with VDD18 absent both inputs are low and the latch falls to off, also from the on state
(R4).

The switch driver's pull-up XMP4 is 0.42 um by 18 um. It was lengthened to 18 um so that the seven
units draw under 1 mA from vcas when they switch on together, and cg then ramped over 60 to 95 ns in
the startup bench (Design failures, section vcas droop when every cell turns on). The on switch XMS1
(40 um) is a source follower while its gate ramps, so the cg current scales with its load. XMS2
holds cg at vss while the cell is off. It is 1 um wide, so cg falls over about 15 ns and the
mode-set bias keeps up (The mode-set bias).

pa_bias
-------

pa_bias joins three blocks and closes the loops that each brings out at a port pair, so that the
loop and ref_loop benches can open them there: the reference and replicas (pa_bias_ref), the vcas
follower (pa_vcas_follower) and the vcomp generator (pa_comp_bias). bias_en and cas_en each cross
to VDDPA in a level shifter of the pa_enable kind, which resolves to off without VDD18.

The reference
~~~~~~~~~~~~~

The vbias replica is fed from a transistor reference. An nfet_01v8 pair in weak inversion (XMA1 and
XMA2, 1 to 2 in width and 4 to 1 in current, 2 um by 2 um fingers) puts a few Ut across a triode
nfet_01v8 (XMA3), so the current is a multiple of the nfet's specific current and holds no
resistor. A 5 V cascode (XMK2) keeps the thin drains under 1.95 V.

- The PMOS mirror (XMQ1 to XMQ3, L 8 um in 2 um fingers) works under three PMOS cascodes (XMQ6 to
  XMQ8) with one gate, qcas, which the native diode XMH4 holds one native Vgs under qgate. The
  three mirror drains therefore sit at one level at every supply, and the replica current moves
  under 1% from 3.0 to 3.6 V (R34; supply sweep in Corner crossings). XMQ3 against XMQ1 sets the
  level and the temperature slope together.
- A native follower (XMH1) drives the mirror gates from qdrn. The 7.2 pF MIM XCD sits across it,
  from qdrn to qgate: below the follower's bandwidth it makes qdrn integrate quickly, so the loop
  recovers soon from the start-up kick, and above it XCD sets the crossover. The loop keeps 64 to
  76 degrees of phase margin (ref_loop row).
- Every branch of the loop, with its mirror, cascodes, follower and kick, is twelve times the width
  its current alone needs, at the same densities, so that the replica's own sigma over 30 mismatch
  samples is 0.77 to 1.34% at the locked corners (replica_mismatch row), inside the 1.5% design
  target (R35). Its current rises with its gate area, so the start-up stays short (R41): the chain
  draws 1.97 mA from VDDPA at tt (operating point of pa_bias alone in a scratch deck, commit
  8dc1c83).
- Start-up: while the sense node tsense is high, XMS5 and XMS12 pull qgate and qcas down and XMS11
  draws a bounded current from qdrn, until XMS8 sees the pair conduct. XMS7 is a native device with
  its gate on agate, so the sense device's drain smid stays under agate and ground-referenced
  through the kick, and XMS8 is a small nfet_01v8_lvt whose channel charge cannot pump that node
  far (R33). Once started only XMS9's leakage flows. The replica current settles within 2% in 104
  to 185 ns at the locked corners (startup row).

XMO1 copies the reference into XMO3, and XMP4 (44 fingers against XMO3's 16) feeds the replica: two
of the unit's 6 um fingers (XMR1) beside 6 um of nfet_01v8_lvt (XMR4), under a cascode replica
(XMC1) whose gate is rcas, from a copy of the vcas replica stack. bias_en enables that copy, so
vbias is defined from bias_en on while vcas is still at 0 V (R19). The lvt part sets the process
slope: its threshold falls further than the unit's from ss to ff, so the fast corners reach the
replica current at a lower vbias and run the units at a lower density, where their OP1dB has room
(R35).
The replica current and vbias in high mode, with the second segment and the current step on (The
mode-set bias), are:

.. list-table::
   :header-rows: 1

   * - corner
     - replica current
     - vbias
   * - tt
     - 800.8 uA
     - 0.787 V
   * - ss_cold
     - 833.1 uA
     - 0.866 V
   * - ss_hot
     - 777.0 uA
     - 0.812 V
   * - ff_hot
     - 835.1 uA
     - 0.719 V

(startup bench ``iref_replica_ua`` and idle bench ``vbias_high_v``, sign-off run of commit
27a6dcd). The current agrees within 0.1 uA between resistors high and low at one process and
temperature (Corner crossings).

The mode-set bias
~~~~~~~~~~~~~~~~~

On one load line the gain falls with the number of units on, so with one density for every mode
low mode attenuated (-1.16 dB at tt, -2.62 dB at ff_hot in the sign-off run of commit 8f85eb4).
The mode therefore sets the units' current density as well as the cells. The replica has a second
segment, XMC2 with XMR1B and XMR4B, equal to the first, whose cascode gate is cg2 itself, and a
current step of 4 mirror fingers (XMP8) that joins vbias through the native switch XMW2 on cg4.

.. list-table::
   :header-rows: 1

   * - mode
     - cells on
     - replica
     - mirror fingers
     - density against high mode
   * - low (01)
     - 1x
     - 18 um
     - 44
     - 1.83
   * - medium (10)
     - 1x, 2x
     - 36 um
     - 44
     - 0.92
   * - high (11)
     - 1x, 2x, 4x
     - 36 um
     - 48
     - 1

High mode keeps the density of the margin and ratings work: 48 fingers into 36 um is the earlier 24
into 18 um. pa_core brings cg2 and cg4 out to pa_bias for this, and nothing else in the core
changed for the modes except the cg pull-down (pa_enable). The mode code 00 and the wake-up before
the cells come on run the replica at low mode's density.

The scale follows the cascode gates rather than the enables (R42). Segment two conducts as the
2x cells' cascodes do, because it is their cascode and input device at the same gate voltages, so
as cg2 ramps the current moves from the 1x unit to the 2x units at a constant total. The current
step on cg4 turns on once cg4 passes vbias by a native threshold, about when the 4x cascodes
carry their current. What remains is the replica loop's own lag: vbias carries the gate feeds,
the input network's DC blocks and XCV, and the first replica (one segment of 9 um, a current step
on cg2 as well) lagged the cg ramps by about 5 ns. With cg falling in 3 ns the gain dipped 3.7 dB
under low mode's through a medium to low step at tt (Design failures, section Gain dip through a
mode step). The replica is now twice that width at the same densities, and pa_enable's XMS2 is
1 um wide instead of 10, so cg falls over about 15 ns. A narrower XMS2 (0.5 um, or 0.42 um at
L 1 um) let cg4 fall so slowly that the 4x cells still conducted in medium mode's settled window.

Medium mode's density was chosen with the model_med bench on copies of commit e8cd132 whose
second replica segment was 18 um and whose medium current step (XMP7, on cg2) had 4, 7, 10 or
14 fingers, high mode unchanged (``signoff sim signoff/pa.toml model_med``, extracted core). A
higher density flattens medium mode's AM-AM and AM-PM, so its EVM-limited output and its PAE there
rise, while its PAE against high mode's at that output falls:

.. list-table::
   :header-rows: 1

   * - medium density
     - EVM-limited output, tt
     - PAE there, tt
     - PAE against high mode, tt
     - the same, ff_hot
     - PAE at 3 dBm, CW (tone_med), tt
   * - 0.72
     - -9.36 dBm
     - 0.37%
     - 1.69
     - 1.47
     - 4.30%
   * - 0.81
     - -6.84 dBm
     - 0.63%
     - 1.64
     - 1.49
     - 4.31%
   * - 0.89
     - -4.44 dBm
     - 1.04%
     - 1.57
     - 1.45
     - 4.37%
   * - 1.0
     - -1.43 dBm
     - 1.90%
     - 1.45
     -
     - 4.38%

At 0.81 the ratio was 1.64, 1.69 and 1.67 at tt, ss_cold and ss_hot, and at 0.89 it was 1.57,
1.53 and 1.59. No density reached the 1.5 design target at ff_hot. We aimed at the highest
density that keeps 1.5 at the other three corners, about 0.9, and the two equal segments give
0.92, which in the sign-off run gives 1.52 at tt and 1.55 at ss_hot but 1.48 at ss_cold and 1.43
at ff_hot (row pae_order_med_aim, ``signoff/pending``).
The 8% stretch row pae_medium (CW PAE at 3 dBm) does not move with the density, because at 3 dBm
the supply current is the class-AB current under drive rather than the quiescent (Design
failures, section Medium-mode PAE at 3 dBm).

Low mode's density was set first, at 2 times on a copy with medium at 0.67, which broke the 3 dB
mode step (medium over low by 2.0 dB at tt and 2.1 dB at ff_hot, ac bench), so low came down to
1.83 and medium went up. At 1.83 the 1x unit's input device in low mode kept 0.176 V of margin
at ss_cold at -40 C (stress bench on commit e8cd132), over the 0.15 V design target, and low mode
amplifies at every locked corner.

The threshold reference sets vcas alone (R30). Its current is a 5 V nfet's Vgs (XMN1) over a
res_high_po resistor (XR1), 30.4 uA at tt (startup bench, sign-off run), and it follows the
resistor corner. 2 Iref from it runs through each of two equal vcas replica stacks: a native
follower copy (XMR2), a cascode replica (XMR3, 1/20 of the unit's cascode) and a knee resistor
(XR2). The knee drop stands for the input device's drain at quiescent. XMR2 is native because a
5 V nfet with its source at vcas needs about 1.3 V of Vgs with body effect, which would leave the
stack's current source no headroom at 3.0 V.

bias_en enables the first stack, which gives rcas to the vbias replica. The second stack
(XMP5F to XR2F) gives the follower's gate fgate and is enabled by cas_en, so vcas stays at vss
until cas_en and the wake-up runs in the order bias, cascode gates, cells. A 0.2 pF MIM (XCF) on
its cascode node stands in for the load that XMC1's gate puts on rcas, and keeps the follower's
phase margin (Design failures, section vcas up with bias_en).

The vcas follower
~~~~~~~~~~~~~~~~~

vcas is driven by a flipped follower that can source several mA into the cg nodes while idling at
a fraction of a mA (R1). XMF1 (native, 64 um at L 2 um) runs at twice XMR2F's width and current,
so vcas sits on fcas, the follower stack's copy of rcas, and its drain drives the PMOS XMF2
(180 um), which sources the cg charge. The sense branch runs at 4 Iref, which keeps the drive
node's pole clear of the crossover with every cell on. The drive node's pole still sits below the
crossover that a bare capacitor at vcas would give, so the 39 pF reservoir XCV sits behind about
230 ohm (XRZ), whose zero gives the light loads their phase. The enable switches in series with
the cg bypasses do the same for the full load.

vcas is the cascode replica's Vgs over a knee resistor carrying 2 Iref. It reads 1.69 V at tt,
1.66 V at ss_cold, 1.61 V at ss_hot and 1.58 V at ff_hot (startup bench). Above about 1.75 V at tt
the follower's own devices leave saturation, and at ss_cold the follower's headroom is what limits
the droop when every unit switches on. In the sign-off run of commit e88ae83 the loop keeps at
least 64.1 degrees of phase margin (loop bench, ff_hot), and vcas droops 5 mV at tt and 79 mV at
ss_cold when every unit switches on (startup bench), over the 50 mV design target
(``signoff/pending``). vcas is within 1% of its level 24 ns after cas_en at tt and 86 ns at
ss_cold, where the follower's headroom is least. Both native devices are drawn at L 2 um to hold
XMF1's leakage in power-down (Design failures, section Native follower leakage in power-down).

The vcomp generator
~~~~~~~~~~~~~~~~~~~

vcomp biases the gate compensation. A thin pfet diode (XMD1, L 0.5 um like the compensation pfets,
0.03 uA/um) on a thin nfet diode (XMD2, 0.3 uA/um), fed with Iref/2, sits about 0.1 V under Vtn +
abs(Vtp) and follows the corner: 1.424 V at tt, 1.681 V at ss_cold, 1.287 V at ss_hot and 1.203 V at
ff_hot (operating point of pa_bias alone in a scratch deck, commit 8dc1c83). That keeps the pfets'
inversion edge just under the quiescent gate, where their capacitance rise with drive is largest
and least sensitive to vcomp. bias_en low clamps vcomp to vss.

pa_match_in
-----------

The input network is a pi: 4 pF MIM DC blocks, a 0.6 pF shunt MIM at each coil's input, a 5.4 nH
series coil of Q 10 and the gates, which carry about 1 pF with the compensation pfets. The core's
gates alone carry 0.59 pF, and an L-network from 50 ohm can absorb at most 1/(2 x 50 ohm x omega),
0.65 pF, so the pfets' 0.35 pF a gate needed the shunt element. The gates are fed from vbias
through 175 ohm res_high_po resistors, about 310 ohm differential with the gate's own loss. That
keeps the step-up under 320 ohm differential, so the gates' swing at full drive stays inside the
input devices' rating (R3). A 2 pF MIM on vbias returns the common mode. S11 is -29.5 dB at tt
(ac bench, sign-off run).

pa_gate_comp
------------

The input devices are biased just above threshold, where their gate capacitance is still rising
steeply but is concave in the gate voltage. Under drive the swing below threshold loses more
capacitance than the swing above it gains, so the large-signal capacitance falls and the gate
network's phase leads. pa_gate_comp puts a thin pfet MOS capacitor (W 300 um, L 0.5 um, 5 um fingers
for a low poly resistance) on each gate, with source, drain and well on vcomp. Its inversion edge
sits just under the quiescent gate, so its large-signal capacitance rises with drive. The surplus
over the input devices' fall turns the gate side's AM-PM negative (-0.87 degrees at tt, -1.21 at
ss_hot, tone bench, sign-off run) and offsets part of the cascode source node's
and the drain's. The channel charge returns through a 1 pF MIM beside the pfets. The pfets sit
beside the input network and not in the core, because they load only the shared gate nets.

Note that the models are quasi-static. At L 0.5 um the pfet's channel charges through both ends in
about 7 ps near inversion, so the capacitance should follow the carrier, but neither the poly gate
resistance of the 5 um fingers nor a slower channel is in the simulation.

pa_match_out
------------

The output network is a high-pass L. A 2.2 nH feed coil of Q 10 from each drain to VDDPA tunes out
the extracted drain, about 1.4 pF with its wiring, beside the series pair. Each series capacitor is
two 28 um MIMs (1.6 pF each, 0.8 pF in series), which puts a 184 ohm load line at the drain, so
14 dBm needs less cascode current swing and the cascode source node's pole moves less with drive
(Linearity analysis, section The output network). The pair's middle node is tied to vcas through
about 20 kohm of res_high_po, so the drain-side MIM never holds VDDPA plus the swing (R5).

pa_core
-------

pa_core holds the seven units in the order 4 2 4 1 4 2 4 (xu4a xu2a xu4b xu1 xu4c xu2b xu4d) and the
three enable drivers, repeated as instances rather than with m=. Its met5 cg2 and cg4 buses are
pins, which pa_top takes to the mode-set bias in pa_bias. It is drawn with gdstk (Layout of
pa_core), and every row of signoff/pa.toml runs on its extraction. The drain straps meet each
cascode drain strip at two contact stacks and climb on met4, which holds the drain-to-source
wiring at 7.4 fF a unit side and keeps mu at or above 1 (Extracted core).

pa_seq
------

pa_seq is the wake-up sequencer on the 40 MHz clock (rtl/pa_seq.sv). It takes rst_n through a
two-flop synchroniser on its gated clock, and the clock gate stays open until that synchroniser
has released (R18, R22). It synchronises pd in two flip-flops on the free-running clock, and
cell_en follows the mode only after three equal samples of the synchronised bus (R11). In
power-down it gates its own clock with the kit's clock-gate cell (R7). The sequence is in the
datasheet, section Wake-up and power-down.

Its testbench in tests/seq runs it in Icarus with the kit's functional cell models against a
reference model of the sequence and of the gated clock, output by output at every cycle, and its
reset test starts six copies from power-up. Both are zero-delay logic simulations. The analog
benches co-simulate it in d_cosim.

The wake bench co-simulates pa_seq with the macro, driven by a tone of -20 dBm available. After
the wake-up in high mode it steps the mode bus through the six changes between the active modes,
in the order 11, 10, 01, 11, 01, 10, 11. On the two-bit steps the bits change 30 ns apart, the
first one 2.5 ns before a clock edge, so the synchronised bus holds 11 for two samples on the way
from 10 to 01 and 00 on the way from 01 to 10. The post script finds the steps from the mode bits.
For each step it takes the gain in windows of four carrier periods, from the first bit change to
the new mode's 100 ns settled window, and the row mode_step_gain bounds how far that trace leaves
the band between the two settled gains. The row is there to catch a bias that switches ahead of
the cg ramp, which would run the units at the wrong current density for most of a step.

Each mode is held long enough for the filter, the cg ramp or fall and 0.01 dB settling before its
settled window: 375 ns when cells turn off (425 ns through 11), 475 ns when they turn on (525 ns
through 00). At ss_hot the gain settles within 0.01 dB 255 ns after the first bit change when
cells turn off (253 ns through 11) and 351 ns when they turn on (354 ns through 00). The post
script fails a settled window whose gain moves by more than 0.05 dB (Design failures, section Wake
bench settled window inside a cg fall). The bench runs 3835 ns, which takes 7 to 10 minutes a
corner on one thread.

Through a step the gain dips briefly below the lower gain as a cg falls or starts to rise, and on
the step from low to medium it overshoots medium mode's gain by up to 0.43 dB (tt) while the
replica loop catches up with the 2x cells. The largest excursion is the medium to low step, where
vbias must rise to low mode's density after the 2x cells stop. The table gives each step's
excursion in dB (wake bench, sign-off run).

.. list-table::
   :header-rows: 1

   * - step
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 11 to 10
     - 0.14
     - 0.12
     - 0.12
     - 0.15
   * - 10 to 01 through 11
     - 0.82
     - 0.88
     - 0.61
     - 0.57
   * - 01 to 11
     - 0.21
     - 0.38
     - 0.25
     - 0.24
   * - 11 to 01
     - 0.19
     - 0.18
     - 0.18
     - 0.19
   * - 01 to 10 through 00
     - 0.43
     - 0.14
     - 0.09
     - 0.13
   * - 10 to 11
     - 0.12
     - 0.18
     - 0.11
     - 0.16

The flow (flow/) takes rtl/pa_seq.sv through the stock OpenROAD flow for sky130hd with the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, a 25 ns clock and a 5% derate. The flow
run that the sign-off run read took 75 s (seq_flow log). The ungated branch of the clock tree keeps
toggling in power-down, so it is built from clkbuf_2 with no latency balancing across the gate and
no dummy loads (Design failures, section Sequencer clock tree in power-down). The idle bench
simulates the flow's final netlist in the kit's transistor-level cells on VDD18, with its clock
running through the power-down window, pd high and rst_n released, so ``idle.ipd_ua`` counts the
sequencer: 5.69 uA at ff_hot in the sign-off run (0.96 uA without it, Design failures, section
Native follower leakage in power-down). The routed wiring is not in that netlist and stands in
``signoff/pending``. The idle bench takes about 3.5 minutes a corner.

Linearity at sign-off
---------------------

EVM is set by AM-PM, and three cuts brought it under the specification's 2.51% at every corner
and at every crossing (Corner crossings): the gate compensation (pa_gate_comp), the output network
retuned for the extracted drain at a 184 ohm load line, and the transistor reference, which gives
the hot corners more input current than a resistor-referenced one. AM-PM is the tone bench's phase
change from -20 dBm available to the step nearest 14 dBm output, split at the gate, the cascode
source node and the output. EVM is from the model bench at 3 dBm. All from the sign-off run.

.. list-table::
   :header-rows: 1

   * - corner
     - replica current
     - AM-PM (degrees)
     - gate, source node, output
     - EVM
     - OP1dB
     - PAE at OP1dB
   * - tt
     - 801 uA
     - +4.63
     - -0.87, +1.51, +3.99
     - 1.39%
     - 17.05 dBm
     - 33.7%
   * - ss_cold
     - 833 uA
     - +1.80
     - -1.75, +0.04, +3.51
     - 1.35%
     - 15.89 dBm
     - 33.2%
   * - ss_hot
     - 777 uA
     - +5.43
     - -1.21, +2.30, +4.34
     - 1.92%
     - 14.75 dBm
     - 27.0%
   * - ff_hot
     - 835 uA
     - +5.68
     - -0.87, +2.55, +4.00
     - 1.64%
     - 16.98 dBm
     - 30.6%

The lvt part of the replica and XMP4's scale (The reference) brought the density down from 20.9
to 16.2 uA/um at tt. Against the sign-off run of commit 098805c, OP1dB is 1.5 dB higher at tt and
2.8 dB higher at ff_hot, EVM stays within 2.0% at every corner, and the quiescent power at tt fell
from 56.1 to 51.8 mW. Over 30 mismatch samples the mean less three sigma of OP1dB is 16.81 dBm at
tt, 14.82 at ss_cold, 14.04 at ss_hot and 16.52 at ff_hot, over the 13.5 dBm design target (tone
figures of the op1db_mismatch row, sample standard deviation). ss_hot carries the least OP1dB and
the most EVM, because its cascode source node's pole sits lowest (Linearity analysis). The AM-AM
does not expand by more than 0.02 dB at any corner. At the tone steps up to 3 dB under OP1dB it
falls by 0.19 dB at tt and 0.30 dB at ff_hot, but by 0.61 dB at ss_cold and 0.57 dB at ss_hot,
under the -0.5 dB design target there (``signoff/pending``).

History
-------

The sections below are the investigations and earlier designs that led to the circuit above. Each
gives its runs, and a figure here belongs to the design as it stood at that step.

Bias point on the first reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section was written on the schematic, before the core was drawn, with the first reference.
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

The density moves by less than 1.3 to 1 over the corners. The first reference was a 5 V nfet's
Vgs over a res_high_po resistor, which held the replica near that density but followed the
resistor corner (42.3 uA at ss_cold with resistors low, 22.0 uA at ff_hot with them high) and fell
17% from ss_cold to ss_hot. The replica then ran about 20 mV below the flat point at ss_hot, where
the gain expanded 0.7 dB and the cascode source node's pole sat lowest.

The transistor reference replaced it (pa_bias above). Between resistors high and low at one process
and temperature it agrees within 0.1 uA (startup bench, Corner crossings), and it is about 9% lower
at ss_hot than at ss_cold, where the first reference was 17% lower, so relative to the first cut the
input current rises with temperature by the amount that linearity asked for at ss_hot.

Load line of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~

This section was written on the schematic, before the core was drawn.

With vcas at 1.60 V at ss_hot the existing units carry 56 mA peak a side at the drive step nearest
OP1dB and 70 mA at full drive (tone bench with the cascode current saved, a scratch copy). The
design target of 45 to 55 mA was therefore reached without wider devices, and the cascode drain
capacitance and the coil loss stayed as they were. The same scratch bench swept the output series
capacitors and the drain coils at ss_hot (vbias 0.79 V, vcas 1.65 V):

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

A lower load line buys OP1dB with gain, and the drain coil is near its best. We kept the first cut's
32 um series MIMs and 2.42 nH coils, which balance the gain row at ss_hot against OP1dB. After the
core was drawn, its drain wiring detuned that choice, and the output network was retuned for
linearity to 2.2 nH coils and 28 um MIMs, a 184 ohm load line (Linearity analysis, section The
output network).

Gate compensation trials
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section is from the extracted core with the schematics of the other blocks, on
the first reference and the first output network (scratch runs of commit c9887aa with the
compensation added). The C-V figures come from a quasi-static sweep of the kit models, per side,
with the input devices' drains at 0.5 V. Large-signal capacitance is the fundamental charge over the
swing amplitude, taken from 0.037 V (the first tone step) to 0.37 V (the step nearest 14 dBm
output).

.. list-table::
   :header-rows: 1

   * - corner
     - vbias
     - vcomp
     - input devices, large-signal
     - compensation pfet, large-signal
     - net
   * - tt
     - 0.780 V
     - 1.424 V
     - 278 to 264 fF
     - 345 to 413 fF
     - +54 fF
   * - ss_cold
     - 0.852 V
     - 1.681 V
     - 292 to 273 fF
     - 343 to 443 fF
     - +80 fF
   * - ss_hot
     - 0.780 V
     - 1.287 V
     - 275 to 265 fF
     - 348 to 399 fF
     - +41 fF
   * - ff_hot
     - 0.716 V
     - 1.203 V
     - 267 to 256 fF
     - 352 to 404 fF
     - +41 fF

At tt the input devices' small-signal capacitance is 155, 279 and 316 fF at vbias - 0.37 V, vbias
and vbias + 0.37 V, and the pfet's is 837, 344 and 320 fF.

At a conjugate match the gate phase moves by -Rp/2 radians per siemens of gate susceptance,
whatever the network. Rp is 148 ohm a side, so that is -0.065 degrees per fF at 2.45 GHz, and the
network with its Q 10 coil computes to -0.056. The tone bench's gate split moved by -0.051 to
-0.069 degrees per fF of pfet capacitance rise over the four corners.

Rp is held near 155 ohm a side by the 320 ohm limit on the step-up, so only more capacitance buys
more phase. The core's gates already carry 0.59 pF, and an L-network from 50 ohm can absorb at most
1/(2 x 50 ohm x omega), 0.65 pF. With 0.35 pF of pfet on each gate, pa_match_in therefore became a
pi-network with a 0.6 pF shunt MIM at the coil's input, and the feed resistors rose to 175 ohm to
recover some of the gain lost in the coils.

Tone bench, phase change from -20 dBm available to the step nearest 14 dBm output, split at the
gate, cascode source and drain. EVM is from the model bench.

.. list-table::
   :header-rows: 1

   * - corner
     - AM-PM before
     - AM-PM after
     - gate before
     - gate after
     - EVM before
     - EVM after
     - small-signal gain after
   * - tt
     - +10.8
     - +8.6
     - +2.0
     - -1.5
     - 2.59%
     - 2.27%
     - 14.2 dB
   * - ss_cold
     - +9.2
     - +6.6
     - +2.0
     - -1.7
     - 2.50%
     - 1.97%
     - 15.2 dB
   * - ss_hot
     - +17.0
     - +15.8
     - +1.7
     - -2.5
     - 5.32%
     - 4.89%
     - 12.0 dB
   * - ff_hot
     - +9.5
     - +8.0
     - +1.5
     - -0.8
     - 2.44%
     - 2.19%
     - 13.3 dB

At the same drive step the cascode source node and the drain each gained 0.3 to 1.0 degree, and
the loss in the pi-network and the pfets cost 0.4 dB of gain. The AM-AM expansion at ss_hot stayed
at +0.7 dB. ss_hot still misses, because its AM-PM is mostly the cascode source node's and the
drain's. With the vbias replica raised to 12 Iref at ss_hot, the pfets still gave -1.1 degrees at
the gate, and EVM was 2.20% (2.42% without them). At 10 Iref at tt the gate gave -0.7 degrees and
EVM was 1.40%.

We also tried the following.

- W 90 um in place of the 0.1 pF gate MIM, network unchanged: the gate moved only 1.4 degrees at tt
  and 1.3 at ss_hot.
- W 400 um with a 10.7 nH Q 10 shunt coil at each gate in place of the input MIM: 0.4 degree less
  AM-PM than W 300 um at the same gain. The coil was not kept.

At the sign-off bias, a scratch copy of commit 098805c with vcomp and vss swapped at pa_gate_comp,
so that the pfets' channel sat at 0 V, gave EVM of 1.14, 1.46, 1.95 and 1.23% at tt, ss_cold,
ss_hot and ff_hot (model bench), against 1.18, 1.46, 1.91 and 1.31% with vcomp. So at that bias
the compensation's effect does not hang on vcomp, and its bias has not been optimised further.
