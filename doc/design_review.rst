Design review
=============

The plan was read against the requirements by reviewers who took no part in it. Each row gives a case that they worked through and that failed, the fix now in the design, and the bench or test that covers it. The later rows come from a second reading of the plan. No limit was eased. The figures in the DR and R2 rows come from the ``signoff run signoff/diotra.toml`` made before the reference core was drawn, on the schematic, or from the block bench named beside them, run with ``make sim`` on the schematic at the corner named. The figures in rows R3.1, R3.7 and R3.8 come from ``signoff run signoff/refcore.toml`` on the extracted core, and from the ``ref_start`` runs on the schematic that the design notes record. The figures in rows R3.2 to R3.6 come from the ``signoff sim`` runs on the extracted core that the design notes name. Rows R4.1 to R4.11 come from a third reading, of the fuse read path and the retention mode, and rows R5.1 to R5.3 and R5.5 to R5.7 from a fourth, of the current limit, the drawn loop and the drawn fuse path. The figures in the R5 rows come from the clean-clone run that the README names and from the scratch runs that the design notes record. The figures in R4.2, R4.3, R4.7 and R4.8 come from the ``signoff sim`` runs that the design notes name, and those in the other R4 rows from the clean-clone run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - HALF raised the tap during the search, like a higher code, so the search ended 0.5 to 1.5 steps high. With comparator offset on top the trimmed output missed 1.5%.
     - serious
     - HALF is low during the search (tap 2 x code) and high afterwards (tap 2 x code + 1), so the result lands within half a step.
     - ``tests/trim_sar_tb.sv`` (all 32 crossings, HALF low while searching) and the ``trim`` bench at every corner.
   * - DR2
     - The StrongARM input draws charge when it decides. Behind the tester's 1 kohm a small TREF node dips by tens of millivolts and biases every trial.
     - serious
     - 20 pF of MIM on the TREF input inside the comparator. The decision draws about 30 fC, so the dip is about 1.5 mV and settles in 0.2 us (one transient at tt, made while the comparator was designed and not kept as a bench).
     - ``comparator`` bench, driven through the 1 kohm, and the ``trim`` bench at every corner.
   * - DR3
     - The CTAT term follows the nfet threshold, so a process shift of 8 to 12% could exhaust the trim range.
     - serious
     - The reference moves by -2.2% to +3.4% over process and 3-sigma mismatch together, well inside the 8.5% budget, so no threshold-tracking bias was added. That spread comes from ``ref_temp`` runs with 30 mismatch samples at each corner, made while the reference was designed, because no row draws samples for that bench.
     - ``ref_temp`` bench at tt, ss and ff with 30 mismatch samples. The ``trim`` bench prints the untrimmed output and the code found.
   * - DR4
     - At power-up the adaptive bias is zero, and the 1 uA tail alone needs more than 15 us to pull the pass gate down.
     - serious
     - A start-up pull-down on the pass gate, driven by a detector with a built-in offset that fires while FB is about 50 mV below VREF.
     - ``startup`` bench at every corner.
   * - DR5
     - A bias proportional to the pass current put the unity-gain frequency above the feedback-node pole.
     - serious
     - The adaptive part is clamped at 29 uA, which keeps the unity-gain frequency at 10 mA between 1.2 and 1.5 MHz. The 8 pF VOUT-to-divider capacitor cancels the divider pole.
     - ``loop`` bench at 0.1 and 10 mA at every corner, printing the unity-gain frequency beside the phase margin.
   * - DR6
     - Start-up figures taken against the transient's own end value pass a reference that never starts, a start-up that never lets go, or an output stuck in dropout.
     - serious
     - Final values come from a DC solution of the same circuit, seeded in the running state, and must lie in absolute windows (VREF 0.55 to 0.65 V, VOUT 1.08 to 1.32 V). The reference's start-up detector and the amplifier's start-up detector must be off in that solution.
     - ``startup`` and ``ref_start`` benches, with ``tests/test_measure.py`` for the windows.
   * - DR7
     - At fast and hot a tenfold rise of pass current needs more gate swing than the Miller path gives inside the 150 mV limit.
     - serious
     - Cc is 12 pF against about 4 pF of gate, a capacitively coupled common-gate pull-down acts on falling VOUT, and the start-up detector also pulls the gate on a large dip. That was not enough (155 mV at ff_hot), so 8 pF across the divider's top leg now passes fast drops of VOUT to FB nearly whole.
     - ``load_step`` bench at every corner.
   * - DR8
     - The zero-drift level of the reference may land above 0.62 V, which the amplifier input cannot take at 1.62 V and slow, cold.
     - moderate
     - The zero-drift level measured 0.78 V, so a res_high_po divider scales it to 0.6 V.
     - ``ref_temp`` at tt, and ``trim`` and ``loop`` at ss_cold.
   * - DR9
     - Loop and reference rejection budgets of 34 dB each sum to 30.5 dB in phase.
     - moderate
     - The reference rejects 52 dB or more at 10 kHz with cascoded mirrors.
     - ``psrr`` bench, which prints ``psrr_ref_db`` too.
   * - DR10
     - A weak-inversion pair at ss_cold put 0.4 to 1.3 pF on FB and lowered the feedback pole.
     - moderate
     - The pair is 20/1 um low-Vt with its well on its source. The tree still puts about 1 pF on FB. The 8 pF across the divider's top leg cancels that pole, and the phase margin stays above 83 deg.
     - ``loop`` bench at ss_cold.
   * - DR11
     - Six minimum switches in series add tens of kilohms to FB at ss_cold.
     - minor
     - Graded switch widths give 8.2 kohm at ss_cold on the schematic and 10.0 kohm on the extracted ladder, against the plan's 10 kohm. The loop keeps 83 deg of phase margin at ss_cold on the extracted core.
     - ``ladder_tree`` bench, ``loop`` at ss_cold.
   * - DR12
     - The quiescent table summed above 60 uA and left out the adaptive and sense currents.
     - minor
     - Rebudgeted, and measured from a settled transient.
     - ``iq`` bench.
   * - DR13
     - The CI time left out the planted fault that reruns the model.
     - minor
     - The model runs in under 3 minutes a corner on one core, and its fault's stand-in reruns it once at tt. The whole ``.ci/run`` on a clean clone took 9.9 minutes on 8 cores.
     - CI wall time in the README.
   * - R2.1
     - The temperature budget left out comparator offset. A part trimmed 1.18% high at 27 C that then drifts 2.2% ends above 1.236 V, while a tempco bench with nominal devices passes.
     - serious
     - The ``tempco`` bench repeats the search with TREF moved by 9 mV up and down (three sigma of comparator offset) and reports the worst output over temperature.
     - ``tempco`` bench at every corner.
   * - R2.2
     - The final value from a DC solution can hold the same fault as the transient (a core at zero current, a start-up that keeps injecting).
     - serious
     - The DC solution is seeded in the running state, and the absolute windows and start-up detector checks of DR6 apply.
     - ``startup`` and ``ref_start`` benches.
   * - R2.3
     - TRIM held high past DONE restarted the search in a reading of the plan, leaving a trial code on the pins.
     - serious
     - A search starts only when a falling TCLK edge samples TRIM high after one that sampled it low, and the sampled value resets high, so TRIM is otherwise ignored.
     - ``tests/trim_sar_tb.sv`` (one-clock pulse, TRIM held past DONE, TRIM high through reset) and the ``trim`` bench, which holds TRIM high to the end.
   * - R3.1
     - ``ref_start_slow`` could not fail. The start-up benches put 1 Gohm from every node to ground, which started the reference with its injectors tied off.
     - serious
     - No bench sets a node shunt. With the gates of ``xms1`` and ``xms2`` on VSS, ``ref_start`` then gives 1020 us (never settled) for both ramps at tt and ss_cold.
     - ``core_start`` in ``signoff/refcore.toml`` with the planted fault ``ref_startup`` (1020 us at all three corners), and the ``ref_start`` run recorded in the design notes.
   * - R3.2
     - The amplifier's start-up pull-down fires on the dip of a fast load step and drives the output 139 mV above its starting level at tt.
     - moderate
     - ``xmsc`` holds the start-up detector's output low while VOUT is above an nfet threshold, so the pull-down acts only far below regulation. The fast pull-down's bias is raised to 0.76 uA at tt, and ``xmfx`` returns it through the folded cascode. ``overshoot_mv`` is 0 at every corner, with ``undershoot_mv`` 119.0, 95.2 and 133.9 mV (``signoff sim`` runs recorded in the design notes).
     - ``load_step`` bench at every corner, ``tests/test_measure.py`` for the two measurements, and the run without ``xmsc`` in the design notes (``overshoot_mv`` 109.0 mV at tt).
   * - R3.3
     - A model that ran its own search could pick another code than the transistors, because one code step (0.62 to 0.81% of the output over the three corners) is larger than the 0.5% allowed, and fail ``model_agreement`` while accurate.
     - serious
     - The ``model`` bench runs the transistor search at 27 C and the temperature sweep with the code found, and evaluates the model's curve at that same code. The modelled search is judged on its own by ``code_match``.
     - ``model`` bench at every corner. In a scratch copy that evaluated the curve at the reset code instead of the code found, ``tempco_error_pct`` rose above the 0.5% limit at tt (design notes).
   * - R3.4
     - The comparator width fault moved no model figure that CI judges, and signoff's goals bound only row figures.
     - moderate
     - The model-moving fault is ``ea_pair_size``, the amplifier's input pair at the minimum size of the low-Vt pfet. A ``[[goal]]`` holds ``spec.untrimmed_spread`` at the stretch row's 5%. signoff refuses a fault aimed at ``goals``, so the fault's entry gives a ``command`` instead: signoff plants the patch in its own copy and runs ``tests/check_spread.sh`` there, which runs the ``model`` bench at tt and fails when ``untrimmed_3sigma_pct`` exceeds the goal (14.3% against 5% with the fault, 3.5% without it).
     - The ``ea_pair_size`` fault in ``signoff/diotra.toml``.
   * - R3.5
     - Thirty comparator samples of the full offset bench take about 600 s a corner, twice the model's budget.
     - moderate
     - The ``model`` bench runs an offset-only deck, a trip-point search without the delay and glitch transients, and simulates the reference, the amplifier and the divider together in 30 seeded runs of the loop. A corner takes under 3 minutes on one core.
     - CI wall time in the README.
   * - R3.6
     - TRIM reached two sets of registers by paths of different length, so a TRIM edge inside the setup window at the slow corner could set the edge detector while the search registers missed it, and no search started. The timing constraints budgeted only DEC and the code pins.
     - moderate
     - TRIM is registered once on the falling edge before the edge detector, and RST_N is released through a two-stage synchroniser on TCLK while its assertion stays asynchronous. ``flow/constraint.sdc`` budgets DEC, TRIM and RST_N against TCLK and the code, HALF and DONE pins on the output side.
     - ``tests/diotra_ctl_tb.sv`` (TRIM edges at 28 phases of TCLK, resets at each of the seven falling edges of a search, releases at five phases with the search and the walk leaving reset on one edge), ``tests/trim_sar_tb.sv`` (resets at each falling edge of a search), the ``flow`` rows ``flow_setup_slack`` and ``flow_hold_slack``, and the fault ``logic_half``.
   * - R3.7
     - ``xmpcv`` at 6/2 is no whole number of 4/2 units, so LVS would fail.
     - minor
     - Every pfet of the reference is drawn from 2/2 fingers, and ``xmpcv`` is three of them.
     - ``lvs`` of ``ref`` in ``signoff/refcore.toml``.
   * - R3.8
     - A bench that seeds an unlabelled inner net crashes under a layout fault, because only labelled nets keep their names.
     - minor
     - Every port and every net that a bench probes or seeds is labelled on metal in the top cell of its leaf (``vref``, ``ng``, ``pg``, ``r``, ``a2``, ``x2``, ``raw`` and ``s`` in ``ref``, the taps ``t1`` to ``t63`` in ``ladder``).
     - ``core_start`` under the ``ref_startup`` fault, which runs to its end and fails on its figure. ``ref_start``, ``startup`` and ``ladder_tree`` on the extracted core.
   * - R4.2
     - The logic can learn that the read has ended only by remembering rd, and its registers leave reset through TCLK. In the field TCLK is stopped, so the logic would never apply the fused code.
     - serious
     - ``por`` holds rdone in a static latch, set as rd falls and cleared while pok is low. ``diotra_ctl`` applies the fused code with HALF high through gates alone while the valid bit and rdone are high and no search has started since reset.
     - ``fuse_startup`` at every corner (programmed part, TCLK stopped, CODE must show the fused 25), ``startup`` (CODE must show 16 on an unprogrammed part), ``fuse_read`` (rdone cleared in the brown-out), and the select cases of ``tests/diotra_ctl_tb.sv``.
   * - R4.3
     - A trip point built from thresholds spreads widely, and a trip centred at tt could lie above the 1.62 V supply at ss_cold, so pok would never rise and no read would happen.
     - serious
     - The trip comes from a long nfet stack against one long pfet, both gated by VIN, set for 1.26 V at tt. It measures 1.40 V at ss_cold and 1.12 V at ff_hot on a 1 ms ramp, 1.46 and 1.18 V on the 100 us ramp, with 80 to 92 mV of hysteresis (``signoff sim`` of ``fuse_read`` during design, design notes).
     - ``fuse_read`` at every corner prints both trip points and reads both patterns on the 100 us ramp, with 10 mismatch samples at each corner.
   * - R4.7
     - A link left near 2 kohm reads 1 at 27 C but may read 0 cold, and the part would then start on the reset code.
     - moderate
     - MRG removes a low-Vt bypass across 1.7 kohm of the same poly, which raises the sense reference from 1.5 to 3.2 kohm. 5 kohm is the low end of the blown range and must still read 1, so the reference stays below it.
     - ``fuse_read`` margin case with MRG high: 5 kohm and open read 1, 2 kohm reads 0, at every corner and in every mismatch sample. The fault ``fuse_sense_ref`` fails this case.
   * - R4.8
     - A brown-out during the program walk after the valid bit was blown would leave a part that reads as valid with a partial code.
     - minor
     - The walk blows the code's ones from bit 0 to bit 4, one TCLK period each, and the valid bit last. pok or RST_N falling clears PG at once.
     - ``tests/diotra_ctl_tb.sv``: walks of seven codes checked period by period, pok and RST_N cut after each walk edge, with no valid bit on a cut before the last edge.
   * - R4.1
     - With only the pair switched to VRET, the start-up detector would still compare FB with VREF, see FB 150 mV low in retention and pull the gate down, and the loop would settle near 1.10 V.
     - serious
     - reti switches the reference node ``vr`` of ``ea``, which the input pair and the detector both read, between VREF and VRET with two low-Vt nfet switches. In retention the detector's tail is also switched off.
     - ``retention`` at every corner (output from -40 to 85 C at 0.01 and 1 mA), and ``retention_exit``, which prints the detector output ``sud`` after RET falls.
   * - R4.4
     - The 0.01 to 1 mA step in retention needs about 2 pC on the pass gate within the first microsecond, which the amplifier at retention bias cannot supply.
     - serious
     - Not fixed. The gate must swing about 260 mV, and a charge source that could deliver it needs about 1 uA of bias that the 20 uA budget does not have. Six attempts, among them more coupling switched in with reti, are recorded in the design notes, and the row stays open in ``signoff/pending`` with its figure.
     - ``retention_step`` at every corner, listed as missed.
   * - R4.5
     - A search started with RET high decides its first bits while VOUT still rises from 0.9 V, ends several steps off, and the walk then blows that code.
     - serious
     - TRIM and PGM are sampled together with RET on the same falling edge. A TRIM or PGM edge seen with RET high is dropped, and a TRIM held high while RET falls starts no search. reti stays low while a search is armed or runs and while a walk is requested or runs.
     - ``tests/diotra_ctl_tb.sv``: RET high at TRIM and at PGM, RET falling with TRIM still high, RET rising in the armed clock, during a search and during a walk.
   * - R4.6
     - On exit FB starts 150 mV below VREF, and a burst of the start-up pull-down would overshoot far beyond 1.236 V while the settling row still passed.
     - moderate
     - The detector is held off by ``xmsc`` whenever VOUT is above an nfet threshold, which 0.9 V is at every corner, and the exit bench prints the overshoot above the normal DC value.
     - ``retention_exit`` at every corner (``overshoot_mv``, held to 36 mV).
   * - R4.9
     - The retention budget counted the reference at 4.4 uA while it draws more with its bias sink, and the sum exceeded 20 uA.
     - minor
     - The bleed, the fixed tail, the gate hold bias and the detector's tail are switched off in retention and ``nfix`` drops to a quarter. ``iq_parts`` gives the current of each block in both modes.
     - ``retention_iq`` through the RET pin at tt, and ``iq_parts``.
   * - R4.10
     - The whole-circuit benches simulate the extracted ``ref``, so a ``ret_tap`` patch to the schematic alone would fail LVS instead of the retention row.
     - minor
     - ``vret`` is drawn and labelled in ``layout/ref.py``, and the planted fault moves the tap in the schematic and the layout script alike and rebuilds the drawing.
     - Fault ``ret_tap`` in ``signoff/diotra.toml``, which must fail ``retention_high``.
   * - R4.11
     - The retention benches and their fault add more CPU time than planned.
     - minor
     - The entry, exit and step benches were shortened to 70 us or less after a first run took 8 to 9 minutes each. The transient benches were then given print steps that no longer cap ngspice's time step, and the clean-clone CI run on 3be21fc took 16.2 minutes, and the one on 6797d24, with the drawn loop, 27.1 minutes.
     - CI wall time in the README.
   * - R5.1
     - The sense finger's drain sat near the amplifier's diode, so in regulation it read the pass current high, most at 1.62 V, and a limiter set for 15 mA in a short could act near 12 mA, where the 10 mA rows keep little margin.
     - serious
     - A low-Vt pfet cascode, its gate one Vsg below VOUT from a replica on the bleed current, holds the sense drain at the pass drain in regulation. The ratio errs only in a short, where the cascode runs out of room.
     - The ``droop`` bench prints ``droop_12ma_pct`` from operating points at 1.62 V, held by the project row ``limit_droop`` at every corner. With the threshold halved in a scratch copy the row failed with 60.4% at tt in ``short_circuit``, where the figure was first printed, and with 59.1% in ``droop``.
   * - R5.2
     - At ss_cold the start-up detector, held off only while the limiter acts, would fire whenever the current fell below the threshold and take turns with the limiter.
     - serious
     - ``xmsh`` sinks the detector's tail once the sense current shows about 3 mA of pass current.
     - ``current_limit`` and ``short_circuit`` print ``short_pp_ma``, held by ``short_circuit_swing``. Without ``xmsh`` in a scratch copy, ``current_limit`` gave 42.1 mA at ss_cold.
   * - R5.3
     - A 10 mA program current at 1.98 V allows 198 ohm in all. The neck takes 146 ohm at tt, and heads of four 152 ohm contacts each would add about 73 ohm, which capacitance-only extraction would not show.
     - serious
     - Each head of the drawn links holds 60 contacts, and the program switch is at most 20.2 ohm (ff_hot). The drawing showed that the count is not the head's resistance: solved as a sheet from the drawn poly and cuts, each head takes 45.0 ohm, because the current leaves the 0.5 um neck and crowds into the cuts nearest it. ``layout/fuse_links.py`` writes the solved head, and ``efuse`` adds two in series with the link. The program current is 7.91, 7.29 and 8.29 mA at tt, ss_cold and ff_hot, and three attempts recorded in the design notes reached at most 9.39 mA at tt, so the row is open as out of reach.
     - ``efuse`` prints ``program_ma``, held by the project row ``program_current`` at every corner and left in ``signoff/pending``. With each head taken as 152 ohm over its 60 cuts, the same bench gives 11.85, 10.59 and 12.75 mA (run ``a0`` of the design notes), so the check moves with the part it guards.
   * - R5.5
     - A threshold from the PTAT bias alone moves by -22% to +19% over temperature, and VREF across a resistor needs a buffer whose current the retention budget must carry.
     - moderate
     - The threshold is VREF across 1.8 Mohm of res_high_po through a buffer, 0.54 uA at tt in the normal mode and 0.40 uA in retention. The limiter has its line in both block-current tables.
     - ``iq``, ``retention_iq`` and ``iq_parts``, and ``short_circuit_current`` in both modes at every corner.
   * - R5.6
     - Three new analog configurations and the extracted loop in every whole-circuit bench could take the CI run past 30 minutes, and faults on drawn blocks would patch their scripts without redrawing them.
     - moderate
     - ``signoff/loop.toml`` runs alongside ``refcore.toml`` and ``diotra.toml``, and ``ea_pair_size``, ``ret_tap`` and ``pass_sense_fingers`` patch the schematic and the layout script alike and rebuild with ``make layout``.
     - CI wall time in the README, and every fault caught.
   * - R5.7
     - With diffusion shared along a row, the gate beyond a single sense finger's drain would also run from VIN to ``isns``, which is the planted two-finger slip.
     - minor
     - The sense finger sits on its own diffusion between two dummy gates tied to VIN, drawn by ``FlankedFinger`` in ``layout/devices.py``.
     - ``lvs`` in ``signoff/loop.toml``, and the fault ``pass_sense_fingers``, which joins the drain-side dummy gate to the live gate and fails ``current_limit``.
   * - R5.8
     - Weak-inversion limiter mirrors of unequal widths tripped below 10 mA cold: 0.783 V at ff, -40 C, resistors high.
     - serious
     - Equal low-Vt units, 20 : 1, and a long sense copy.
     - Project rows ``load_range_low`` and ``load_range_high``, 10 samples at tt and ff_hot.
