Design review
=============

R1 to R12 came from a review of the design before any circuit was drawn, which worked concrete cases
through it by hand, at the worst corner and with real loads, and simulated nothing. R13 to R18 came
from a review of the first cut at typical, read as netlists and waveforms with the tone bench also
run over 16 mismatch samples and with steps four times longer. R19 to R22 came from a review of the
revised design, worked by hand and checked against the netlists and the RTL. R23 to R27 came from a
review of the signed-off core, whose only open row was EVM, read as node-by-node tone waveforms and
model sweeps, and R28 to R32 from a review of that revision checked against the netlists. R33 to
R37 came from a review of the linearity revision, which ran the crossings' configuration with three
more corners (ff at -40 C and 3.6 V with resistors and capacitors low, tt at 3.0 V and at 3.6 V),
the tone bench over 30 mismatch samples at the fast low-supply crossing and a copy with the gate
compensation replaced by linear MIMs, and R38 to R42 from a review of the plan that answered them. Each
finding below keeps its failing case, its severity, the fix taken into the design and the test or
run that covers it now. A run named here is a ``signoff`` bench at the corner given. Where the cover
is not built yet, the row says so and the part stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reservoir on vcas charged by a 0.3 mA replica needs 0.5 to 1.6 us, so vcas is still below the
       cascode threshold when the cells are enabled. Seven units switching at once droop vcas by
       about 87 mV.
     - high
     - vcas is driven by a 5 V source follower in pa_bias that can source several mA and idles at a
       fraction of a mA.
     - startup bench, figure ``vcas_settle_ns`` (cas_en to vcas within 1%, must end inside
       T_CAS = 150 ns) with ``vcas_droop_mv`` for all seven units switching together, and the wakeup row.
   * - R2
     - The peak drain current at OP1dB is about 30 mA a side, not the 16 mA fundamental. With
       vcas = 2.0 V the cascode cannot carry it, so OP1dB is capped at 5 to 11 dBm.
     - high
     - Cascodes sized for the peak with low overdrive, vcas about 1.5 V, load line about 133 ohm a
       side, output network loss budget 1.0 dB.
     - tone bench, ``op1db_dbm`` and ``vds_min_op1db_v`` (least input-device Vds at the OP1dB step).
   * - R3
     - +8 dBm into 450 ohm differential swings each gate 1.19 V, so Vgs reaches 2.06 V at ss_cold and
       Vgd about -1.9 V at ff_hot, against the 1.95 V rating.
     - high
     - The input network steps up to at most 320 ohm differential, and gm makes up the gain.
     - stress bench, ``margin_v`` with its worst device and terminal pair printed.
   * - R4
     - With VDDPA up and VDD18 at 0 V every cross-coupled shifter has both inputs low and settles by
       mismatch, so bias and cells can come up in power-down.
     - high
     - Every shifter has a weak keeper and pull-down that resolve it to off when VDD18 is absent.
     - idle bench, ``ipd_ua`` as the worse of VDD18 up and VDD18 at 0 V, and the stress bench's
       power-down case at VDD18 = 0 V.
   * - R5
     - With the output series pair's middle node bled to vss the drain-side MIM holds VDDPA plus the
       swing, 4.95 V at ff_hot against 5.0 V.
     - medium
     - The middle node is bled to vcas through a high-value res_high_po resistor.
     - stress bench, whose figure includes every MIM.
   * - R6
     - A mode change whose bits settle a cycle apart passes through 11 or 00 for a cycle.
     - medium
     - Mode is synchronised as a bus and filtered before cell_en follows (strengthened by R11).
     - wake bench, which changes the mode bits in different clock cycles (see R11), and the row
       seq_bench (``make seq-bench``), whose split mode steps are listed under R11.
   * - R7
     - The sequencer's clock costs about 20 uA in power-down, and d_cosim draws no supply current, so
       the idle bench would hide it.
     - medium
     - pa_seq gates its own clock with the kit's clock-gate cell in power-down. The flow builds the
       ungated branch of the tree (the pd synchroniser and the gate) from clkbuf_2, with no latency
       balancing across the gate and no dummy loads.
     - idle bench, ``ipd_ua``, with the flow's routed pa_seq in the kit's transistor-level cells on
       VDD18, its clock running, pd high and rst_n released: 5.32 uA at ff_hot and 3.72 uA at tt
       (extracted pa_core) when the clock tree was rebuilt (Design failures, section Sequencer
       clock tree in power-down), from 0.96 uA and 0.17 uA without it, and 5.65 uA at ff_hot in
       the sign-off run of commit 098805c (5.69 uA in that of commit 8f85eb4). The routed wiring
       is not simulated
       (about 1 uA more at ff_hot, estimated) and stands in ``signoff/pending``.
       The row seq_bench checks at every clock cycle that the gated clock gives an edge exactly when
       its reference model expects one, so the gate is shown to close in power-down in logic
       simulation.
   * - R8
     - Rows the specification asks for after extraction would be judged on the schematic only.
     - medium
     - pa_core is drawn (layout/pa_core.py), and signoff/pa.toml gives it its layout and the
       extraction of ``make extract``, so every locked row runs on the extracted core. Its first
       extraction missed the stability row (mu below 0 above 3 GHz, from the wiring between the
       cascodes' drain and source strips), and the drain straps were redrawn (Extracted core,
       section Stability of the first drawing).
     - ``signoff run signoff/pa.toml`` in CI, every row on the extracted core, and
       signoff/pa_core.toml (DRC in both decks, LVS, extraction and the row half_balance).
   * - R9
     - Medium-mode PAE at 3 dBm on the shared load line stays under about 9% even in class B, and
       medium mode cannot carry a 3 dBm OFDM signal.
     - medium
     - No topology change. The stretch row is expected to stay open, and EVM is defined in high mode.
     - tone_med bench, ``pae_3dbm_pct``. The model bench gives EVM in high mode only.
   * - R10
     - The start-up limit equals T_BIAS and leaves no time for the vbias feed before cas_en.
     - low
     - A start-up design target of 200 ns at the worst corner.
     - startup bench, ``settle_ns``.
   * - R11
     - Mode goes from 01 to 10 with bit 0 captured one edge before bit 1, and bit 1 late by setup or
       jitter. The synchronised bus then reads 00 for two samples, which a two-sample filter accepts,
       so every cell turns off during a transmission.
     - medium
     - cell_en follows only after three consecutive equal samples of the synchronised mode.
     - wake bench, whose mode bits change 30 ns apart on the step from 10 to 01, so the synchronised
       bus holds the intermediate code 11 for two samples. Its figure ``en4_step_peak_v`` (the 4x
       enable during that step) is held under 0.5 V by the project row mode_glitch of signoff/pa.toml at every corner.
       The row seq_bench steps between 01 and 10 and between 00 and 11 with either bit first and
       the intermediate code held for one, two and three samples, and fails if the code held for
       one or two samples ever reaches cell_en. The wake bench also steps from 01 to 10 through
       00 on the transistors, where a cell that turned off would leave the band that the row
       mode_step_gain holds the gain to.
   * - R12
     - A Rapp AM-AM curve cannot expand. Class-AB gain that rises 1 dB before it compresses gives
       about 3% EVM at 3 dBm, while a Rapp fit to the same OP1dB reports well under 2.51% and both
       agreement rows pass.
     - medium
     - The model fits AM-AM and AM-PM through the simulated points so that expansion is kept, and
       its bench fails when gain or phase at any swept point departs from the transistors by more than
       a stated limit (Behavioural model, section Fit and check).
     - model bench at every corner (rows evm, mask, model_op1db, model_gain), with the largest point
       deviation printed. EVM missed at tt and ss_hot on the first core, from AM-PM (R23), and is met
       at every corner since.
   * - R13
     - At ss_hot the high-mode gain sagged from small signal onward (15.2 dB at -20 dBm available,
       14.2 dB at 8 dBm out), so OP1dB was 7.9 dBm, while ss_cold expanded before it compressed.
       A constant-gm reference raises the input overdrive where mobility is low.
     - high
     - The gm/ID script now tabulates the input device's flattest AM-AM bias at every corner (14 to
       19 uA/um), and the reference is threshold-referenced, so Iref holds 25.7 to 31.1 uA over the
       corners where the constant-gm loop gave 17 to 48 uA. Simulation also showed that the sag at
       ss_hot came mostly from vcas, which sat at 1.30 V there because the follower devices ran out
       of headroom at 3.0 V, so the input devices fell into triode at the current peaks (see R14).
     - tone bench at every corner (``op1db_high``, ``pae_op1db``), with the gain of every drive step
       in its post log. The first core missed the AM-AM design target of +0.3 dB at ss_hot (+0.70 dB
       of expansion on the extracted core). The transistor reference (R24) traded that expansion
       for compression of 0.46 to 0.64 dB before 3 dB under OP1dB, under the target's -0.5 dB at
       three corners (tone bench, sign-off run of commit 098805c). In the sign-off run of commit
       8f85eb4 it falls 0.20 to 0.56 dB, past -0.5 dB at ss_cold and ss_hot, and the miss stands
       in ``signoff/pending``.
   * - R14
     - Psat at ss_hot was 15.6 dBm, so even a flat gain would compress near 12.8 dBm there.
     - high
     - vcas at ss_hot rose from 1.30 V to 1.60 V (native devices in the follower pair, a wider
       follower output device), which keeps the input devices out of triode at the peak. Psat at
       ss_hot is 18.1 dBm on the schematic.
     - tone bench, ``psat_dbm`` at ss_hot, and the op1db_high row.
   * - R15
     - The 6.6 um vbias replica moved every unit together, and 16 mismatch samples gave an OP1dB
       sigma of 0.98 dB with one sample under 13 dBm at typical.
     - high
     - An 18 um replica (three of the unit's 6 um fingers) under a cascode replica, so its drain sits
       near the unit's own, at the flat bias of R13.
     - project row ``op1db_mismatch`` (tone bench, 30 fixed-seed samples at tt, every sample at least
       13 dBm).
   * - R16
     - The vcas follower is a feedback loop that drives 5 pF plus up to seven 2 pF cascode-gate
       bypasses through the enable switches, and only its step response is run.
     - medium
     - A loop-gain bench that breaks the loop between the follower's sense and force ports, at every
       corner, with the smallest and the largest load. The vcas reservoir sits behind about 230 ohm,
       whose zero gives the light loads their phase, and grew to 39 pF once the follower's output
       device was widened for R14.
     - loop bench, ``loop_pm_deg`` (least phase margin with no cell, the 1x cell and every cell on),
       held at 45 degrees or more by the project row vcas_loop of signoff/pa.toml at every corner.
   * - R17
     - High-mode quiescent power ran from 8.2 mA at ss_cold to 102.8 mW at ff_hot.
     - medium
     - The threshold-referenced bias and the lower flat density bring the quiescent power to 30 to
       48 mW over the corners.
     - idle bench at every corner through the stretch row ``quiescent_corners`` (100 mW design
       target, gates nothing), and the quiescent row at tt.
   * - R18
     - rst_n is released straight from the pin, so part of the state register can leave reset a cycle
       late.
     - low
     - rst_n enters pa_seq through a two-flop synchroniser on the gated clock, asserted at once and
       released on the second edge, and its output resets every gated flip-flop. The pd
       synchroniser stays on the free-running clock with the pin's reset, because every flip-flop
       that reads it is held for two more edges.
     - Row seq_bench (``make seq-bench``), whose reference model releases the reset two edges after
       the pin and asserts it in every state, with pd high and low at its release and as a pulse
       shorter than a cycle. Row seq_reset (``make seq-reset``) counts unknown outputs from power-up.
       The wake and stress_wake benches, which co-simulate pa_seq, gave the same figures at tt on
       the new RTL as before it.
   * - R19
     - A vbias replica under a cascode whose gate is vcas has no current while cas_en is low, so vbias
       would rise toward VDDPA for the whole of T_BIAS and for a cycle at power-down.
     - high
     - The replica's cascode gate is rcas, from a copy of the vcas replica stack that bias_en
       enables. The follower's gate has an equal stack of its own that cas_en enables, so vcas
       stays at vss until cas_en.
     - project row ``stress_sequence`` (stress_wake bench: the sequencer co-simulated, a wake-up and a
       power-down in high mode at +8 dBm available, at every corner), the stress row, and the
       project rows ``vcas_before_cas`` and ``vcas_cas_step`` (startup bench, every corner).
   * - R20
     - Psat of 16.5 dBm at ss_hot needs a class-AB peak of 45 to 55 mA a side, and the cascodes were
       sized for 30 mA, while wider cascodes cost coil loss.
     - high
     - With vcas at 1.60 V the existing units carry 56 mA a side at ss_hot at the drive step nearest
       OP1dB, so no device was widened. A sweep of the output series capacitors and the drain coils
       at ss_hot kept the first-cut load line (see the design notes). The vcas droop was run again
       with the wider follower output device.
     - tone bench (``psat_dbm``, ``op1db_high``) and startup bench (``vcas_droop_mv``).
   * - R21
     - A replica wide enough for an OP1dB sigma well under 0.5 dB would take about 219 um and break
       the power budget.
     - medium
     - The replica is 18 um at 8 Iref (about 0.24 mA), and the 30-sample row gave a sigma of 0.11 dB.
     - ``op1db_mismatch`` and the quiescent row.
   * - R22
     - A reset synchroniser on the gated clock, with the gate opened by the pin, never releases, so
       the macro never wakes.
     - medium
     - The gate opens while the synchronised reset is asserted, so the synchroniser keeps its clock
       until it has released.
     - Row seq_bench, which releases the reset with pd high and checks both the gated clock's edges
       and the wake-up that follows. A scratch copy of commit bce3285 whose gate opened on rst_n
       failed it with 3,733 failures (seed 4513). Its synchroniser saw no edge while pd was high,
       and bias_en rose five edges after pd fell instead of three.
   * - R23
     - EVM at 3 dBm from the model on the extracted core was 2.59% at tt and 5.32% at ss_hot. The
       output phase turned +10.5 degrees at tt and +21.0 at ss_hot from -20 dBm available, and
       ss_hot expanded 0.7 dB. A fixed bias could not meet EVM at ss_hot and OP1dB at ss_cold
       together.
     - high
     - The tone bench prints am_pm_deg and its split at the gate, the cascode source node and the
       output. Each contributor was cut: thin pfet capacitors on the gates (pa_gate_comp) turn the
       gate's share negative, the output network was retuned for the extracted drain at a 184 ohm
       load line, and the input density comes from the transistor reference of R24, which gives
       the hot corners more current than the first reference. The cascode source node, which
       carries most of the phase, is analysed in the Linearity analysis.
     - evm row at every corner (1.91% at ss_hot at the worst), the tone bench's am_pm figures (at
       most 5.3 degrees, at ss_hot) and the model bench at the crossings (``make crossings``, at
       most 1.69%).
   * - R24
     - The reference current was a 5 V nfet's Vgs over res_high_po, so it followed the resistor
       corner: 42.3 uA at ss_cold with resistors low (OP1dB 12.50 dBm) and 22.0 uA at ff_hot with
       them high (no compression point).
     - high
     - The vbias replica is fed from a transistor reference: an nfet_01v8 pair in weak inversion
       over a triode nfet_01v8, whose current is a multiple of the input device's specific current
       and holds no resistor. The threshold reference stays for vcas (R30).
     - startup bench (``iref_replica_ua``) at every corner and at the crossings, and the tone and
       model benches there.
   * - R25
     - pa/rf.py resampled the 25 ps steps linearly and read a -20 dBm source as -20.107 dBm.
     - medium
     - The fundamental is a least-squares fit of a mean and the first harmonics on the simulator's
       own points.
     - tests/test_rf.py, a carrier sampled as ngspice samples it, within 0.01 dB and 0.1 degree.
   * - R26
     - With every cell on the vcas loop kept 46.3 degrees at ff_hot and 44.5 at ff_hot with
       resistors high.
     - medium
     - The follower's sense branch runs at 4 Iref (twice XMF1's width), which lifts the drive
       node's pole. The margin with every cell on is 62.8 degrees at ff_hot and at least 57.9 at
       the crossings.
     - project row vcas_loop (45 degrees) at every corner, and the loop bench at the crossings.
   * - R27
     - The threshold reference's loop had no loop-gain run, and a new reference is a new loop.
     - medium
     - pa_bias_ref brings each reference's loop out at a port pair, which pa_bias joins, and the
       ref_loop bench opens both there with a Middlebrook probe.
     - project row ref_loop (45 degrees) at every corner.
   * - R28
     - OP1dB at ss_cold moves about 2 dB for 10% of reference current, so a 10% budget at each
       resistor corner could still leave 20% between the locked corners and the crossings. ss_hot
       with resistors low was not among the crossings.
     - high
     - The transistor reference's current agrees within 0.1 uA between resistors high and low at
       the same process and temperature. ss_hot_rc_low joins the crossings.
     - ``make crossings`` (Corner crossings), startup bench ``iref_replica_ua``.
   * - R29
     - A trim searched at each corner's own temperature signs off a die that cannot exist.
     - high
     - No trim. The reference needs none, because its current follows the transistors.
     - the tone and model benches at ss_cold and ss_hot with one netlist.
   * - R30
     - One Iref set both the input density and vcas, so a resistor-free, temperature-sloped Iref
       would move vcas by up to 0.3 V at 3.0 V.
     - high
     - The vcas stack and follower keep the Vgs/R1 current. The transistor reference feeds the
       vbias replica alone. vcas is unchanged (1.60 to 1.69 V over the corners).
     - startup bench ``vcas_v`` and the loop bench at every corner and crossing.
   * - R31
     - A pfet compensation capacitor had no rated bias node, and pfet_01v8 was in no stress
       bench's device list.
     - medium
     - pa_comp_bias in pa_bias sets vcomp from a thin pfet diode on a thin nfet diode, about
       0.1 V under Vtn + abs(Vtp), and clamps it to vss when bias_en is low. pfet_01v8 is rated in
       pa/stress.py and listed in the stress_wake bench.
     - stress and stress_sequence rows at every corner, and am_pm_gate_deg in the tone bench.
   * - R32
     - The cascode's width is no free lever for its source node's pole.
     - medium
     - The cascode stays at 400 um. Sharing one diffusion between the input drain and the cascode
       source is not allowed by the kit's rule hvdifftap.21 (diffusion must not straddle hvi), and
       a schematic estimate gave only 0.6 to 0.9 degrees for it, so the layout is unchanged.
     - the tone bench's am_pm_mid_deg and vds_min_op1db_v at every corner.
   * - R33
     - At ff, 3.6 V, -40 C with resistors and capacitors low, stress_wake gave -0.030 V: the
       start-up sense device XMS8 (nfet_01v8) saw 1.98 V drain to source about 178 ns into the
       wake-up, because XMS5 pulled qgate to 0, kgate undershot and was then slewed to about 2.2 V
       while agate was still low, and the sense node smid followed kgate through XMS7. No locked
       corner has ff at -40 C.
     - high
     - smid is ground-referenced: XMS7 is a native device with its gate on agate, so smid stays
       under agate through the kick, and XMS8 is a small nfet_01v8_lvt (W 8, L 0.5 um) whose
       channel charge cannot pump its floating drain far. A narrow qdrn pull-down (XMS11) bounds
       the kick. nfet_01v8_lvt is rated in pa/stress.py and listed in the stress_wake bench. The
       stress benches run every corner at -40 C and 85 C.
     - the stress_sequence and stress_temperatures rows at every corner at both temperature ends
       (least 0.224 and 0.231 V, ss_cold at -40 C, sign-off run of commit 8f85eb4), and the
       crossing ff_cold_high_vdd in ``make crossings`` (Corner crossings).
   * - R34
     - The replica current was 330.6, 354.5 and 363.1 uA at tt and 3.0, 3.3 and 3.6 V. The native
       follower held XMQ1's drain one Vgs under qgate, so it followed VDDPA while XMQ2 and XMQ3
       fed fixed levels, and the comment said the branches saw equal Vds.
     - medium
     - The mirror XMQ1 to XMQ3 works under three PMOS cascodes XMQ6 to XMQ8 with one gate, qcas,
       which the native diode XMH4 holds one native Vgs under qgate, so the three mirror drains
       sit at one level at every supply. The comment says so.
     - the supply sweep of ``make crossings`` (startup bench at 3.0, 3.3 and 3.6 V at tt,
       ss_cold, ss_hot, ff_hot and ff_cold_high_vdd, judged against the 3% design target), and
       the crossings tt_low_vdd, tt_high_vdd and ff_hot_low_vdd (Corner crossings).
   * - R35
     - OP1dB at ff_hot_low_vdd over 30 mismatch samples was 13.23 to 14.02 dBm (mean 13.60,
       sigma 0.26 dB), and ff_hot's mean less three sigma about 13.05 dBm. op1db_mismatch ran at
       tt only, and the replica current's own sigma was about 3.1% from the 8/2 um reference
       chain.
     - high
     - The fast corners run at a lower density: one third of the replica's width is
       nfet_01v8_lvt, whose threshold falls further than the unit's from ss to ff, and XMP4 has 24
       fingers against XMO3's 16. The reference loop, its mirror, cascodes, follower and kick are
       twelve times the width their current needs, at the same densities. op1db_mismatch samples
       every locked corner, and a project row holds the replica's sigma over mean at 1.5%.
     - op1db_mismatch at tt, ss_cold, ss_hot and ff_hot (least sample 13.77 dBm at ss_hot; mean
       less three sigma 16.74, 14.99, 13.54 and 16.29 dBm, from the tone figures of the sign-off
       run of commit 8f85eb4), replica_mismatch at the same corners (0.77 to 1.34%), and the tone
       bench over 30 samples at ff_hot_low_vdd in ``make crossings`` (Corner crossings).
   * - R36
     - Low mode is an attenuator (0.37 dB at tt, -1.78 dB at ss_hot_rc_low), because one unit of
       seven drives the shared load line, and medium mode beats high mode in PAE by under 2 times.
     - high
     - The mode sets the units' density: the vbias replica gains a second segment whose cascode
       gate is cg2 and a current step on cg4, so low, medium and high mode run at 1.83, 0.92 and 1
       times high mode's density (Design notes, section The mode-set bias). Each mode has its
       model bench with the supply current, and the datasheet tabulates every mode at every
       corner beside Table 1 of the 802.11ax characterization of the 130 nm design.
     - the row gain_low at every corner (least 1.12 dB, ff_hot), pae_order_med at every corner
       (1.43 to 1.55, sign-off run of commit 27a6dcd) with its 1.5 design target as the stretch row pae_order_med_aim, the
       benches model_med and model_low, and make crossings (Corner crossings).
   * - R37
     - Checked, holds: with the compensation pfets replaced by linear MIMs of their quiescent
       capacitance, the gate's AM-PM went from -0.78 to +1.33 degrees at tt, so the pfets do what
       their comments say.
     - none (checked)
     - No change.
     - the tone bench's ``am_pm_gate_deg`` at every corner (-0.86 to -1.75 degrees, sign-off run
       of commit 8f85eb4).
   * - R41
     - Raising the reference chain's gate area 4.3 times alone, for 1.5% sigma, put four times the
       capacitance on tgate under the same charging current, and a copy settled in about 1000 ns at
       ss_hot against the 300 ns row.
     - high
     - The chain is twelve times wider at the same densities, so its current rises with its area
       (1.97 mA from VDDPA at tt, inside the quiescent row). XCD sits across the follower (qdrn to
       qgate), which cuts the loop's recovery from the kick, and XMS11 ends the kick with qdrn near
       its working level.
     - the startup row at every corner (104 to 181 ns, sign-off run of commit 8f85eb4), the
       wakeup row, and the startup bench at every crossing and supply end of ``make crossings``
       (Corner crossings).

   * - R38
     - Equal gain targets for low and medium mode break the 3 dB mode step: medium at 0.53 and
       low at 2 times their density gave a step of 2.25 dB at tt and 1.49 dB at ss_hot.
     - high
     - The densities were chosen under the step. A first choice, low at 2 and medium at 0.67
       times, still gave 2.0 dB at tt (Design failures, section Mode step under 3 dB with the
       first densities), so low came down to 1.83 and medium went up to 0.92 times.
     - the rows function and function_typical at every corner (least step 5.05 dB, tt), and the
       wake bench at every crossing in make crossings.
   * - R39
     - Low mode cannot beat medium mode in PAE at any density, because a unit's gm rises only
       about 1.45 times when its current doubles.
     - target unreachable
     - No row binds low against medium. model_low prints its PAE under the signal against medium
       mode's at its own EVM-limited output (pae_order, 0.26 to 0.73 in the sign-off run of commit 27a6dcd) and its
       supply power there, which is its use. The PAE order target holds for medium against high.
     - model_low's pae_order and supply_evm_limit_mw at every corner (datasheet, section Modes
       under the 802.11ax signal), and the row pae_order_med.
   * - R40
     - A switched load gains at most 0.4 dB against the feed coil's 342 ohm loss, and low mode's
       density is capped by its input device's 0.15 V stress target at ss_cold.
     - medium
     - No switched load. Low mode runs at 1.83 times high mode's density.
     - stress and stress_temperatures at every corner at -40 C and 85 C (0.1765 V at ss_cold at
       -40 C, sign-off run of commit 27a6dcd), and gain_low at every corner.
   * - R42
     - A bias switched by the enables runs ahead of the cascode-gate ramp, 7 to 9.5 dB off the
       settled gains through a mode step.
     - medium
     - The replica's second segment is a cascode on cg2 itself and the current step opens on
       cg4, so the scale ramps with the gates. The replica loop's own lag of about 5 ns still let
       the gain dip 3.7 dB through a medium to low step, so the replica is twice as wide at the
       same densities and cg falls over about 15 ns (Design failures, section Gain dip through a
       mode step).
     - the row mode_step_gain at every corner (0.58 to 0.88 dB against 1 dB, sign-off run of commit 27a6dcd) on the wake bench,
       which steps through all six changes between the active modes with the two-bit steps'
       bits 30 ns apart, and the wake bench at every crossing.
