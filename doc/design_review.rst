Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and
the plan. Each finding below is a case worked through the plan that fails, with its fix and the bench
or row that now covers it. Findings R1 to R13 come from the first review. S1 and S2 come from a second
reading of the plan, in which nothing was simulated. F1 to F10 come from a review of the first cut on the
schematic and from a fresh reading of the changed plan. L3 to L6 come from a reading of the plan for the
whole stage drawn as one cell; the two findings of that reading on the modes of the bench current enter
the table with the modes. M1 to M8 come from a reading of the plan for the second stage and the
correction logic, with the locked limits, the `ota` bench and its records, in which nothing was
simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 0 C, 1.62 V a standard-threshold gate at vcm has a VGS below its threshold (body effect
       at 0.9 V), so CF resets through tens of kilohms and the stage keeps memory of the last residue.
       The gate to refp at 1.15 V and the CMFB gates have the same problem.
     - serious
     - Low-threshold transmission gates for every switch near mid-supply. The phi1a gates are
       4/0.15 um and 8/0.35 um, 2.3 kohm at vcm at ss, 0 C, 1.62 V (limit 3 kohm).
     - ``switches`` (rows boot_ron, refsw_ron, refsw_ron_low); ``step`` at ss_cold, whose inputs
       alternate between the ends of the range.
   * - R2
     - While sampling, the OTA input common mode equals its output common mode, so the low end of the
       output swing is set by VGS1 - VDSsat1 - VDSsat,cascode, which no bias can move. An input pair in
       weak inversion loses this window at ss_hot. The NMOS common-source gain booster holds the input
       drains one VGS above ground and breaks the window outright.
     - serious
     - Input pair with at least 0.1 V of overdrive and wide NMOS cascodes; the OTA is held to its
       static error at a 0.5 V residue (0.40 mV) rather than to an incremental gain at the swing end.
       The NMOS booster is dropped as a fallback.
     - ``ota`` (row ota_static at every corner); ``step`` at ss_hot and ff_cold.
   * - R3
     - In an ac or .noise operating point every capacitor is open, so the OTA inputs in hold, the CMFB
       control node and the capacitor plates float, and the margins and the hold noise come from a dead
       amplifier.
     - serious
     - ``loop`` and ``noise`` first run a transient with the real clocks, then hold each floating node
       through a noiseless 1 Tohm resistor at the voltage that puts the outputs where the transient
       left them, and print the operating-point common mode.
     - Rows loop_cm and noise_cm (at most 20 mV from vcm); hold margin read against the overshoot in
       ``step``.
   * - R4
     - In sampling the OTA is in unity feedback into about 1.4 pF and crosses near 64 MHz, against
       23.5 MHz in hold. A second pole placed for the hold loop leaves the sampling loop near 37
       degrees, and the load stage's sampling loop rings through the whole measured hold.
     - serious
     - Sampling-loop margin is a row of its own, and the second pole is placed for the sampling
       crossover. The CMFB margin is the worse of its two phases.
     - ``loop`` (rows hold_pm, sample_pm, cmfb_pm).
   * - R5
     - With phi1 and phi1a rising together, the bottom plates step back to the input while the OTA is
       still in its hold loop, and the step reaches the output through CS and CF without inversion,
       to about 0.8 V differential.
     - serious
     - phi1a rises 2 ns before phi1 and falls 2 ns before it, and the clock buffers keep that order at
       every switch.
     - ``ramp`` (row swing, transitions included); ``clkbuf`` (rows clock_lead_rise,
       clock_lead_fall).
   * - R6
     - The MIM mismatch of the kit gives 0.10 mV of residue error at 1 sigma, 0.31 mV at 3 sigma, which
       the first error budget did not hold.
     - serious
     - Budget split again: static 0.40 mV, settling 0.10 mV, ratio mismatch 0.31 mV, injection and
       wiring 0.10 mV, margin 0.07 mV. Each capacitor is four separate 250 fF units.
     - ``step`` with 20 mismatch samples at typical (row settle_mismatch).
   * - R7
     - The first bench plan came to about 540 clock periods of simulation in CI, 36 to 63 CPU minutes,
       before faults.
     - serious
     - A 32-sample ramp and short benches; faults aimed at short benches.
     - The time of a whole CI run and of one ``ramp`` run at tt are recorded with each landing.
   * - R8
     - At the cap-high corners the load is about 2.1 pF, and a gm of 0.39 mS leaves a time constant of
       11.6 ns and 1.2 mV of settling error.
     - minor
     - gm at least 0.5 mS into 2.1 pF at ss_hot.
     - ``step`` at ss_hot.
   * - R9
     - The model and the transistors can differ by a whole bit near the comparator threshold, and the
       model's noise alone takes 0.24 of the 0.4 mV allowed for their agreement.
     - serious
     - For agreement the model takes the transistor run's own bits, runs without noise, and samples at
       the delayed instant of R11.
     - Row agreement (command bench ``agreement``, tt, extracted core against the model); tests
       ``test_bit_sets_the_plate_even_across_the_threshold`` and ``test_known_delay_on_a_ramp`` in
       tests/test_model.py.
   * - R10
     - At 10 MS/s the hold is 40 ns, and an OTA biased for 90 ns leaves about 8 mV of settling error.
     - minor
     - Every bias current is mirrored from ibias, which the bench scales with the sample rate.
     - ``step`` at 10 MS/s (stretch row settle_10msps).
   * - R11
     - The comparator sees the bottom plate, but the charge on CS lags it through the OTA's
       unity-feedback output resistance by 2 to 3 ns, so on a 2.4 MHz full-scale sine the bit is decided
       on a value 27 to 39 mV away from the one held.
     - minor
     - The delay is a model parameter, the summing node's capacitance (read from the extracted netlist,
       with the OTA's gate capacitance from ``ota``) over the OTA's gm from ``ota``, at each corner.
       The swing budget carries it.
     - Row sndr at ss_hot and ss_cold (command bench ``model``, which prints aperture_ns and
       residue_peak_v); test ``test_known_delay_on_a_ramp`` in tests/test_model.py.
   * - R12
     - With CF shorted across the OTA during sampling, CF holds no charge, so the hold output carries
       the OTA offset: a 5 mV offset gave 4.96 mV of residue error.
     - serious
     - While phi1a is high the output-side plate of CF is held at vcm and the OTA is in unity feedback
       through its own gate; the plate joins the output once phi1a has fallen, so CF stores the offset.
     - ``step`` with 20 mismatch samples (row settle_mismatch).
   * - R13
     - A bootstrapped 20/0.15 um switch changes its resistance by 18 to 20% from 0.4 to 1.4 V at the
       slow corners, and its gate-to-bulk voltage reaches about 3.1 V at ff_cold.
     - minor
     - Flatness within 20%; the voltage rule covers gate to source, gate to drain and drain to source,
       since the channel shields the oxide from the bulk while the switch is on.
     - ``switches`` (rows boot_ron, boot_flat).
   * - S1
     - Row (1) asks for the extracted core, but settle and settle_mismatch are judged in a configuration
       that simulates the schematic. A 1 fF difference in summing-node coupling between CS and CF adds
       about 0.5 mV, which only an extracted core shows.
     - serious
     - The core is drawn, and every whole-stage bench of signoff/tayres.toml simulates its extraction
       (capacitance only). signoff/core.toml judges the settle rows on the extracted core with DRC and
       LVS.
     - ``signoff run signoff/core.toml`` (rows settle, settle_10msps, coupling_sumn, coupling_sump,
       coupling_clocks);
       rows settle and settle_mismatch of signoff/tayres.toml.
   * - S2
     - The window below vcm is smallest with fast devices at 100 C, a corner that the plan never ran.
       A window of 0.33 V at ss_hot may shrink to 0.23 V there, under the 0.25 V a side that a 0.5 V
       residue needs.
     - serious
     - The OTA static error is held at ff, 1.62 V, 100 C as well as at the four corners.
     - ``ota`` (row ota_static_fast_hot).
   * - F1
     - Row (4) read 0.365 mV against 0.3 mV on the first cut. The OTA's thermal noise dominates both
       phases because each phase integrates it over the loop bandwidth into about 2 pF, and the hold
       figure counted the load copy's own sampling noise and the output voltage to 10 GHz.
     - serious
     - The row counts the stage's own devices, with the load copy's and the bench's shares printed
       beside it, and the hold figure is the charge that the load copy samples. CS = CF = 1.5 pF, the
       OTA's current and widths times 1.5.
     - ``noise`` (row noise, with its per-source lines); row power.
   * - F2
     - At ss_hot the step error fell with about 8 ns to 2 mV and then much more slowly, ending the hold
       at 0.46 mV against 0.16 mV of OTA static error.
     - serious
     - The slow part was the NMOS cascode bias recovering from the common-mode kick at each phase
       change, which modulated the OTA's gain. Its branch now carries 20 uA (failure note "Slow
       settling tail from the NMOS cascode bias").
     - ``step`` prints error_60ns_mv beside error_mv (rows settle, settle_mismatch).
   * - F3
     - The decks printed intermediate measures many times, so signoff's table carried stray figures.
     - minor
     - Each bench prints each of its figures once.
     - signoff's table of figures in every run.
   * - F4
     - The comparator's decision time was held at typical only, from two mismatch samples.
     - minor
     - A ``decision`` bench without mismatch, held at every corner.
     - ``decision`` (row decision_corners).
   * - F5
     - A clock period of the stage with its load took about 22 s on a loaded machine, and the first
       landing's CI took 31 minutes before the extracted core and the faults.
     - minor
     - CI time is recorded at each landing.
     - The time of ``.ci/run`` in each closing note.
   * - F6
     - Growing the capacitors by 1.5 while only the OTA's gm follows slows any part of the settling
       set by an unscaled element, such as the phi1a gates or the bias diodes.
     - serious
     - The phi1a and plate gates scale with the capacitors (6/0.15 um and 12/0.35 um), and so does
       the cascode bias branch.
     - ``step`` at ss_hot before and after the resize (error_60ns_mv).
   * - F7
     - A coupling equal on both sides between the summing node and the output sits beside CF
       uncharged and lowers the gain, so mirroring alone does not bound the wiring error.
     - serious
     - The summing node's coupling on the CS side minus that on the CF side (the output counted with
       CF) is read from the extracted netlist and bounded at 0.2 fF. The same script reads the
       coupling of p1 and p2, which switch after phi1a has isolated the summing nodes, to sumn minus
       that to sump, bounded at 0.05 fF; its difference was the offset that made settle_mismatch miss
       on the first extraction (failure note "Mismatch settling on the extracted core").
     - ``layout/coupling.py`` on the extracted core, with its figures in the README (rows
       coupling_sumn, coupling_sump and coupling_clocks of signoff/core.toml); rows settle and
       settle_mismatch on the extracted core.
   * - F8
     - The sampled noise was computed over the plates of CS and CF alone, but the frozen charge also
       sits on the OTA's gate and the summing-node wiring.
     - serious
     - The ``noise`` bench measures the frozen charge directly.
     - ``noise`` (row noise).
   * - F9
     - A configuration gives a deck only the cells it lists, so a whole-stage deck judged in the
       core's configuration would find the undrawn leaves undefined.
     - serious
     - The whole-stage decks include the undrawn leaves' netlists themselves, and signoff/core.toml
       lists ``ota``, ``cmfb`` and ``caps`` beside the drawn ``core``.
     - ``signoff run signoff/core.toml``.
   * - F10
     - ``loop`` and ``noise`` build the stage from its blocks, so no ``core`` instance is there for the
       extraction to replace, and they would lose every wire estimate once the core's schematics drop
       theirs.
     - serious
     - The opened stage includes a bench-side file, benches/core_wires.spice, that
       ``layout/wires.py`` writes from the extracted core: every capacitance of the extraction, with
       the supplies as ground and a block's inner nets by hierarchical name. The rows stay schematic
       figures, since the devices are the schematic's and the extraction's resistance is not taken.
     - Rows hold_pm, sample_pm, cmfb_pm and noise, labelled in the README as schematic with the
       extraction's capacitances; row wires_in_step of signoff/core.toml holds the file in step with
       the extraction, and ``tests/test_wires.py`` tests the script.
   * - L3
     - At a fixed 0.1 ns print step a run at a lower sample rate costs as many times more as its period
       is longer, and the drawn leaves slow every whole-stage bench, so the additions of the drawn
       stage would take CI well past 30 minutes.
     - serious
     - Every deck writes its print step as a fraction of the period, and the small configurations run
       beside the large one. With every leaf extracted the whole stage passed 30 minutes at T/2000 and
       again at T/1000, and at T/500 the whole .ci/run took 1,486 s, then 1,812 s on a slower day, so
       the whole-stage transients print at T/250 (0.8 ns at 5 MS/s), which moved ``step`` at ss_hot by
       0.0002 mV from T/2000 to T/1000, 0.000003 mV from T/1000 to T/500 and 0.0007 mV from T/500 to
       T/250; the whole stage's configuration takes a run on every core, and .ci/run no longer repeats
       the main job (failure note "Whole run past 30 minutes with every leaf extracted").
     - The time of the whole ``.ci/run`` and of its longest run, in the README.
   * - L4
     - The wire estimates between the blocks sat in spice/tayres.spice, which the stage's own
       configuration compares with the drawn stage, and an ideal capacitor fails LVS.
     - serious
     - spice/tayres.spice holds devices only. ``layout/stage_wires.py`` extracts the drawn stage's top
       cell with Magic and writes the capacitance of its own nets to benches/stage_wires.spice, which
       the decks of signoff/tayres.toml alone include (benches/wired.spice and the opened stage).
     - LVS of ``signoff run signoff/stage.toml``; its row stage_wires_in_step holds the file in step
       with the drawn stage.
   * - L5
     - A skew limit of 5 ps on p1a between the sides rested on a wrong figure, and a fixed skew only
       delays the differential signal.
     - minor
     - No skew limit. p1a and p1ab reach the two gate banks by mirrored trunks of equal length.
     - None needed.
   * - L6
     - A leaf split between two vdd rails would have two vdd nets against one in its schematic.
     - minor
     - Every leaf sits on one rail: the core and the bias generator on the rail that leaves the vdd
       pin to the right, the switch row and the comparator on the rail that rises up the left side.
       The two meet only at the pin. vss is one net.
     - LVS of each block's configuration and of ``signoff/stage.toml``.
   * - M1
     - A threshold of the second stage 50 mV off puts r2 at 0.60 V, and 0.64 V with the preamplifier's
       offset, where the OTA's input error grows fast, so the two-stage row fails while the logic's
       bench, on ideal stages, passes.
     - serious
     - Each threshold within 30 mV of its target, systematic error plus 3 sigma: the differential-
       difference preamplifier pairs inp with thp and inm with thm, so both pairs sit balanced at the
       threshold (failure note "Threshold preamplifier pairs switched at the threshold"); a peak-output row for the second stage.
     - ``threshold`` (rows threshold_error_hi and threshold_error_lo, 30 samples at tt;
       threshold_systematic_hi and threshold_systematic_lo at every corner), ``mdac_step`` (row
       mdac_swing), ``pipeline`` with points on both sides of each threshold.
   * - M2
     - With the summing nodes at vcm while sampling, the second stage's OTA offset reaches the input as
       about 1.25 Vos, near 0.75 mV sigma, and no mismatch run judged the second stage.
     - serious
     - The second stage samples with its OTA in unity feedback through gates on its phi1a, so CS and CF
       store the offset; row mdac_sample_pm holds that loop's margin.
     - ``mdac_step`` (row mdac_mismatch, 20 samples at tt), ``mdac_loop`` (row mdac_sample_pm), and
       ``make mdac-offset``, a ``pipeline`` run at tt with 5 mV planted at the OTA's input
       (tests/cases/mdac_ota_offset.patch), in the README.
   * - M3
     - The reset test left the digits unknown after reset, so correct logic failed it, and logic that
       passed did so only because an ``if`` on X takes its else branch in Icarus.
     - serious
     - The digits are unknown only while ``rst_n`` is low and take fixed-seed values from the first
       capture after its release; unknown output bits are counted at every edge with ``$isunknown``,
       and the first codes after release must be the cleared value. The sum is arithmetic, so an unknown
       digit makes the code unknown (failure note "Correction logic hiding unknown digits").
     - ``correction_reset`` (row correction_reset), and the planted fault correction_missing_reset.
   * - M4
     - No bench ran the correction on the transistors' digits, so ``lo`` taken from the latch's
       complementary output would have left every code 256 low over half the range with every row met.
     - serious
     - ``pipeline`` runs rtl/correction.sv in the same ngspice simulation through d_cosim and Icarus,
       on the S/H's D1 and the second stage's hi and lo through bridges of 100 ps, with stages 3 to 10
       made on the bench side from r2 (benches/pipeline_tail.spice).
     - ``pipeline`` (row pipeline_codes at every corner).
   * - M5
     - About 219 new periods of two and three stages would take CI from about 20 to 40 minutes.
     - serious
     - The decks of signoff/mdac.toml print at T/125; the mismatch run and the start-up run on the
       second stage alone.
     - The time of ``.ci/run`` and of one ``pipeline`` run at ss_hot, in the README.
   * - M6
     - benches/ota.sp printed static_error_mv as half of the closed-loop error.
     - minor
     - The bench prints e/0.47. A linear OTA of gain 1,000 must read 1.064 mV.
     - tests/test_ota_bench.py; rows ota_static and ota_static_fast_hot.
   * - M7
     - A threshold ladder of 100 kohm shortens the DAC step by 1 mV through the bench's 50 ohm.
     - minor
     - The ladder is eight res_high_po units, 1.20 Mohm at tt and 1.05 Mohm at ff_cold, so it draws
       at most 0.96 uA (0.048 mV at the input). Its noise was checked in ``.noise`` against 4kT R.
     - ``pipeline``.
   * - M8
     - The flash at the end has no redundancy, so an offset drawn on it makes correct logic fail.
     - minor
     - No offset is drawn on the flash in the ``correction`` bench.
     - ``correction`` (row correction).
