Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand, at the
worst corner and with real loads. Nothing was simulated for the review. Each finding below keeps its
failing case, its severity, the fix taken into the design and the test or run that covers it now.
A run named here is a ``signoff`` bench at the corner given. Where the cover is not built yet, the
row says so and the part stands in ``signoff/pending``.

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
     - wake bench, which changes the mode bits in different clock cycles (see R11). The sequencer's
       self-checking bench is not built yet.
   * - R7
     - The sequencer's clock costs about 20 uA in power-down, and d_cosim draws no supply current, so
       the idle bench would hide it.
     - medium
     - pa_seq gates its own clock with the kit's clock-gate cell in power-down.
     - Not covered yet. ``ipd_ua`` counts the transistor-level supplies only until the routed
       sequencer joins the idle bench, and the flow is pending.
   * - R8
     - Rows the specification asks for after extraction would be judged on the schematic only.
     - medium
     - pa_core gets its layout key and a configuration of its own once drawn.
     - Not covered yet. The layout is pending, and every figure so far is from the schematic.
   * - R9
     - Medium-mode PAE at 3 dBm on the shared load line stays under about 9% even in class B, and
       medium mode cannot carry a 3 dBm OFDM signal.
     - medium
     - No topology change. The stretch row is expected to stay open, and EVM is defined in high mode.
     - tone_med bench, ``pae_3dbm_pct``. The model bench is not built yet.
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
   * - R12
     - A Rapp AM-AM curve cannot expand. Class-AB gain that rises 1 dB before it compresses gives
       about 3% EVM at 3 dBm, while a Rapp fit to the same OP1dB reports well under 2.51% and both
       agreement rows pass.
     - medium
     - The model will fit AM-AM and AM-PM through the simulated points so that expansion is kept, and
       its bench fails when gain or phase at any swept point departs from the transistors by more than
       a stated limit.
     - Not covered yet. The model is pending with this rule in its entry.
   * - R16
     - The vcas follower is a feedback loop that drives 5 pF plus up to seven 2 pF cascode-gate
       bypasses through the enable switches, and only its step response is run.
     - medium
     - A loop-gain bench that breaks the loop between the follower's sense and force ports, at every
       corner, with the smallest and the largest load.
     - loop bench, ``loop_pm_deg`` (least phase margin with no cell, the 1x cell and every cell on),
       held at 45 degrees or more by the project row vcas_loop of signoff/pa.toml at every corner.
