# Design notes

Each note records a failure met while designing DIOTRA, its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner, on the schematic unless the note names the extracted core.

## Reference

- **Second operating point.** The reference settled with its unscaled output near 0.45 V. The nfet cascodes were gated by that output and formed a loop with two stable states. The cascodes are now gated from `a2`, and the follower's cascode is a low-Vt device to keep its headroom.
- **Starved core device.** The eight-unit device had only 15 to 35 mV across it because the cascode gate `a2` sat too low. The diode `xma2` was narrowed and the cascode `xmnc2` widened.
- **Supply rejection of 42 to 45 dB.** The mirror outputs' pfets saw the whole supply swing while the diode did not. Their gates now come from the cascode drain and the follower's drain is cascoded, which gives 57 dB at 10 kHz (`ref_temp`, tt).
- **No start at ss_cold.** `x2` floated up with the supply while the sinks were off and cut off every pfet cascode. `xmsx` now holds `x2` low while the start-up is active. The pull-up of the detect node was also moved from `pg` to a stack from VIN, because from `pg` it stopped near 0.8 V.
- **Slow start at ss_cold (3.7 us).** A strong injector held `pg` near `ng`. Smaller injectors (1/1 um) bring it to 1.1 us (`ref_cell_start`, ss_cold).
- **Residual start-up current.** The detect pull-up still draws 27.5 nA at ff_hot once the core runs. Almost all of it flows from VIN to ground and not into the core (1.4 pA). A longer stack cut it to 10.8 nA but slowed the ss_cold start to 6.5 us, so four devices were kept.
- **Process term smaller than planned.** The Vgs of the CTAT device moves only about 15 mV between corners on this kit, so the threshold-tracking bias of the plan was not added. The reference stays within -2.2% to +3.4% over process and 3-sigma mismatch (`ref_temp` with 30 mismatch samples at each corner, run while the reference was designed).
- **Start-up hidden by node shunts.** `ref_start` and `startup` set `.option rshunt=1e9`, and the 1 Gohm from every node to ground could start the core without its injectors. With the gates of `xms1` and `xms2` tied to VSS instead of the detect node `s`, `ref_start` gave slow_us = 0 at tt and ss_cold with the shunt, and only fast_us failed. Without the shunt the same circuit never started on either ramp at tt and ss_cold (fast_us and slow_us both 1020 us, the figure that `measure.py` reports for a reference that never settles). At ff_hot it still started on the 1 ms ramp (slow_us 0) but not on the 10 us ramp (fast_us 1020 us). The shunt is gone from both benches. Both converge without it and give fast_us 2.12, 3.15 and 1.22 us and settle_us 10.51, 12.09 and 10.04 us at tt, ss_cold and ff_hot. Every figure here comes from a `signoff sim signoff/diotra.toml ref_start --samples 0` run (or `startup`) on the schematic at the named corner.
- **Drawn core start-up.** `core_start` in `signoff/refcore.toml` runs `ref` alone on the 10 us and 1 ms ramps, with the amplifier's bias diode and mirror gates on `ibn` and its input gates and an estimated 50 fF of routing on `vref`. On the schematic it gives fast_us 0.13, 1.26 and 0.16 us at tt, ss_cold and ff_hot (`signoff sim signoff/refcore.toml core_start --schematic`). That is well below `ref_start`, where `vref` dips 3% below its final value at 11 us, after the supply ramp has ended, and that dip sets the 2.1 us at tt. The core alone shows no such dip. With the planted fault `ref_startup` applied to a copy, fast_us is 1020 us at all three corners, and slow_us is 1020 us at tt and ss_cold and 0 at ff_hot. With `xmsd` held off in a copy, so that the start-up never lets go, the DC solution put `vref` at 0.522 V at tt and the bench failed on its 0.55 to 0.65 V window.

- **Drift doubled on the drawn core.** The first extracted reference drifted 57.6 ppm/C at tt against 28.0 ppm/C on the schematic, and its curve fell from cold to hot instead of bowing about 27 C (a scratch copy of the `ref_temp` bench sweeping `vref` at tt on each netlist, run with `signoff sim`). The plan draws the 2/2 against 25/2 pair as 1/2 fingers, and a 1 um finger carries less ptat voltage than one 25 um device of the same ratio. Magic's width-specific resistor models were ruled out: the schematic with those models gave the same curve as before, while the schematic with the pair split into fingers gave 57.1 ppm/C. The schematic now lists the pair finger by finger, and the count was swept over 25 to 43 fingers against two. 35 and 37 fingers gave the lowest worst case over the three corners (41.0 and 41.1 ppm/C). 37 was taken because it drifts less at tt, where the drift row is judged (30.6 against 33.6 ppm/C, with 37.5 and 41.1 ppm/C at ss_cold and ff_hot), so the pair is 2 against 37 in both views. The reference level rose from 0.602 to 0.610 V at tt, and the search takes a code about three steps higher.

## Ladder

- **Slow switches at ss_cold.** One-micron switches measured 80 kohm in series at ss_cold against 14 kohm at tt, because their gate drive is near threshold with body effect. The widths are now graded from 3 um at the leaf to 10 um at the root, 8.2 kohm worst case (`ladder_tree`, ss_cold).
- **FB capacitance above budget.** Switches left on in unselected branches tie the whole tree to the ladder, so FB sees about 0.96 pF rather than one path. Halving the widths would meet 0.6 pF but double the resistance. The widths were kept because the 8 pF across the divider's top leg cancels the FB pole, and the phase margin stays above 83 deg (`loop`).
- **Tree resistance on the drawn ladder.** The extracted tree measures 10.03 kohm at ss_cold against 8.2 kohm on the schematic and the plan's 10 kohm, and FB carries 1.21 pF against 0.96 pF (`ladder_tree`, ss_cold, with `signoff sim` on the extracted core). Each switch is drawn as two fingers of half its width, and the likely cause is the higher threshold of narrow fingers that the reference pair showed. No run has separated that cause from the others yet. The budget exists for the FB pole, and the loop keeps 83.0 deg of phase margin at ss_cold on the extracted core, so the switches were not widened. Widening the leaf and second levels would bring the tree back under 10 kohm at the cost of more FB capacitance.

## Comparator and logic

- **Offset and a sign bias.** The NAND latch loaded the two latch sides unequally, depending on the held state. Identical inverters now buffer both sides ahead of the NAND latch.
- **Glitch on a repeated decision.** Both latch sides fell to about 0.8 V before resolving, so both buffers set and reset the NAND latch together. A weaker tail and low-threshold first buffers remove it. The offset bench counts DEC toggles to catch it.
- **Two logic steps per clock.** With separate low and high thresholds, the clock bridge passed through the unknown state, and Verilog counted 1 to X and X to 0 as two falling edges. The clock bridge now has one threshold.
- **Reset never reached the logic.** With RST_N low from time zero the bridge produced no falling edge, so the registers stayed unknown and the first search went wrong. The trim bench now asserts RST_N after power-up, as a tester does.
- **A search from TRIM already high.** After reset the sampled TRIM was 0, so a TRIM held high through reset started a search. The sampled value now resets to 1.
- **TRIM lost after the reset synchroniser.** Once the release of RST_N passed through two stages, the trim deck's TRIM edge at 7 us fell before the first falling edge on which the logic samples it. The logic took it for a TRIM held high through reset and never searched. TRIM now rises at 15 us in `trim` and `comparator_sar`, and the datasheet asks for TRIM low until the third falling edge after RST_N rises.
- **Testbench hang.** A release delay computed as the case's delay less 1 ns went negative for a 1 ps case, and Icarus waited forever. The check now runs before the release, and a watchdog ends the testbench after 20 ms with its result lines and a non-zero exit.
- **Planted logic fault read as a crash.** The testbench ended with `$fatal` when it counted failures, so under the fault `logic_half` the `logic` bench exited with an error and gave no figure, and signoff did not count the fault as caught (first clean-clone run of `.ci/run` with the fault). The testbench now ends normally and prints its counts as figures, and `make test-logic` passes `--require-pass` to the run script to keep a non-zero exit for a failing testbench. Under the fault, `signoff sim signoff/diotra.toml logic` in a patched copy gives failures = 175.
- **Two reset synchronisers.** `diotra_ctl` and `trim_sar` each released their registers through their own two-stage synchroniser, and `diotra_ctl` repeated the TRIM copy of `trim_sar` to find the armed clock. A release inside the recovery window could let the two resolve one clock apart, and the armed clock could then be missed. `diotra_ctl` now holds the only synchroniser and the only registers of TRIM, PGM and RET. `trim_sar` takes the synchronised reset and the registered start, and reports the armed clock. Because the TRIM copy now lags the pin by a clock, the TRIM lock keeps one more register (`walked`), so that a TRIM edge near the end of a walk is dropped on the same clocks as before. A Yosys bounded check over 50 clocks from reset found the outputs equal to those of the RTL at 6fdb529.
- **Set-type registers behind clock inverters.** Yosys maps the four registers that reset high to rising-edge `dfstp` cells behind clock inverters, which gives four CTS-0041 warnings. The port budgets therefore take a `dfrtn` clock pin as their reference.
- **Balanced latch at the operating point.** With the clock stopped, the operating point put the comparator's NAND latch at its balanced state, drawing 45 uA and doubling the quiescent current (92 uA in `iq`, tt). One pull-up of the latch is now wider, so the operating point lands on a stable state (47.5 uA in `iq`, tt).

- **Reset lost at time zero in the co-simulation.** The d_cosim shim sets every input of the Icarus model to 0 before the processes start, with no event, so a register whose asynchronous reset came straight from the pok input stayed unknown with pok low from time zero and TCLK stopped. A net driven by a continuous assignment does see the falling edge at time zero (a small ngspice deck, one register). `diotra_ctl` therefore feeds every reset from `assign clear_n = rst_n & pok`, and its testbench drives both low in its initial block for the same reason.
- **A task named `program`.** `program` is a SystemVerilog keyword, so the testbench did not compile. The task is `burn`.

## Amplifier and pass device

- **Pass device leaking at ff_hot.** A 2 mm device at L = 0.15 um passed 5 uA with zero Vsg at ff_hot, so the amplifier could not shut it to 20 uA within its swing. The device is 1600/0.2 um, which needs Vsg 1.2 V for 10 mA at ss_cold and shuts to 20 uA at a gate 0.41 V below VIN at ff_hot.
- **Gate pull-up fighting the loop.** The weak pull-down that keeps the pass gate at VIN until the bias is up was a long nfet with its gate at VIN, which drew several microamperes and turned the pull-up on in operation. It is now a diode stack, and the pull-up is a 0.42/4 um pfet. With the diode still lifting `bhi` only to 1.04 V, the pull-up leaked enough at ff_hot to shift the untrimmed output by 1%.
- **No operating point at zero supply at ss_cold.** A single 0.42/20 um nfet made the matrix singular when every supply was at 0 V and -40 C, so the start-up benches could not begin. Two 0.42/8 um devices in series replace it.
- **Start-up detector on in regulation.** With its sink at L = 4 um against a 2 um reference, the detector's threshold current collapsed at ss_cold, and the detector sat half on in the DC solution. Its sink now has the reference's length.

## Load step at ff_hot

The undershoot was 155 mV at ff_hot against 150 mV (`load_step`, ff_hot). The pass gate must fall 172 mV for the first decade of current at ff_hot, because the short device has a poor subthreshold slope, and the amplifier could not follow the first 100 ns of the edge. Four attempts are recorded:

| Attempt | Change | Undershoot at ff_hot |
|---|---|---|
| Start | Cc 12 pF, 4 pF common-gate fast pull-down, adaptive bias at 2% of the pass current, 0.1 pF from VOUT to the divider | 159 mV |
| 1 | Fast pull-down coupling from 4 to 8 pF | 156 mV |
| 2 | Adaptive bias at 5% of the pass current, coupling back at 4 pF | 154 mV |
| 3 | Start-up detector firing 40 mV below VREF instead of 50 mV | 149 mV, but the detector sat half on in regulation at ss_cold, so it was returned to about 50 mV (155 mV) |
| 4 | 8 pF from VOUT to the top of the ladder instead of 0.1 pF | 138.5 mV |

A faster tail for the detector (2 uA) and a stronger pull-down device each made it worse (155 and 154 mV). The fourth attempt fixed it. The divider halves a VOUT step at FB, so the amplifier and the start-up detector saw only half of a fast drop. With 8 pF across the top leg, a fast drop reaches FB nearly whole. The capacitor also puts a zero below the unity-gain frequency, which raised the phase margin from about 75 to 84 deg or more and the unity-gain frequency at 10 mA from 0.9 to 1.3 MHz at tt (`loop`). It was tried at 2, 4 and 8 pF (146, 142 and 138.5 mV).

## Overshoot on the rising load step

The start-up pull-down `xmsu` is driven by a detector (`xmsa`, `xmsb`) that trips when FB is about 50 mV below VREF. The 8 pF across the divider's top leg passes a fast drop of VOUT to FB nearly whole, so the dip of every 0.1 to 10 mA step tripped it. The detector runs on 0.5 uA and turned `xmsu` on only after the lowest point of the output. At tt on the extracted core the output bottomed 107 ns into the step, `xmsu` then sank up to 79 uA from the pass gate (141 ns), the pass current reached 2.8 mA against a 1.5 mA load, and the output peaked 131 mV above its level before the step at 183 ns (probes added to a copy of the deck of run `scratch-ls-0`). An earlier run on the schematic with the gate of `xmsu` tied to VSS gave overshoot_mv 0 at tt, while undershoot_mv moved only from 122.8 to 125.3 mV, so the pull-down did almost nothing for the undershoot.

`load_step` prints three figures. undershoot_mv is the lowest point within 20 us of the start of the rising step, below the level in the microsecond before it. overshoot_mv is the peak within 2 us of the start of the rising step, above the same level. release_mv is the peak after the load is released, above the mean of the last microsecond of the run. A rising step must overshoot by at most half its undershoot, and the undershoot must stay within 150 mV at every corner.

### Attempts

Each figure comes from `signoff sim signoff/diotra.toml load_step --corner CORNER --samples 0 -j 1 --out build/signoff/RUN` on the extracted core, with the run named in the last column.

| Attempt | Change | Corner | undershoot_mv | overshoot_mv | release_mv | Run |
|---|---|---|---|---|---|---|
| Start | Design as it stood | tt | 123.8 | 130.8 | 127.6 | `scratch-ls-0` |
| | | ss_cold | 99.2 | 118.5 | 111.9 | `scratch-ls-0s` |
| | | ff_hot | 139.8 | 14.2 | 134.7 | `scratch-ls-0f` |
| 1 | `xmsc` holds the detector output `sud` low while VOUT is above an nfet threshold | tt | 126.4 | 0 | 127.6 | `scratch-ls-1` |
| | | ff_hot | 142.4 | 0 | 134.7 | `scratch-ls-1f` |
| 2 | In place of attempt 1, a proportional detector, with a diode `xmsd` on `sud` and `xmsu` forty times its width | tt | 126.5 | 0 | 127.7 | `scratch-ls-2` |
| | | ff_hot | 142.4 | 0 | 134.8 | `scratch-ls-2f` |
| 3 | Attempt 1, with the bias of the fast pull-down raised from 0.15 to 0.76 uA at tt (`xmfs` 4/8 um) and an equal sink `xmfx` on the folded node `nf1` | tt | 119.0 | 0 | 125.4 | `scratch-ls-3` |
| | | ff_hot | 133.9 | 0 | 132.5 | `scratch-ls-3f` |

Attempt 1 removed the overshoot but took 2.6 mV of the margin at ff_hot, leaving 7.6 mV. Attempt 2 gave the same figures as attempt 1, because a detector on 0.5 uA cannot move the gate before the lowest point of the output, however its output is shaped.

### Fix kept

Attempt 3 is kept. `xmsc` lets the start-up pull-down act only while VOUT is below about one nfet threshold, which a load step never reaches (the output stays above 1.08 V at ff_hot). At power-up the pull-down still works as before until VOUT passes that threshold. With the 10 mA load of `startup` the pass device then carries milliamperes, so the adaptive bias is already at its clamp when the amplifier takes over.

The fast pull-down `xmfp` is a common-gate device, and `xcf1` and `xcf2` pull its source down with VOUT, so its current grows exponentially from its bias. A larger bias lets it carry more of the first 100 ns. `xmfx` sinks the same current on the other side of the folded cascode, so the pfet mirror returns that bias to the output node and the amplifier needs no input offset to carry it. The fast path also acts as a little more Miller capacitance, which lowers the unity-gain frequency and raises the phase margin.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| undershoot_mv | 119.0 | 95.2 | 133.9 | `scratch-ls-final-load_step` |
| overshoot_mv | 0 | 0 | 0 | `scratch-ls-final-load_step` |
| release_mv | 125.4 | 109.9 | 132.5 | `scratch-ls-final-load_step` |
| startup settle_us (was 11.1, 12.6, 10.0) | 11.4 | 13.3 | 9.4 | `scratch-ls-final-startup` |
| Phase margin at 0.1 and 10 mA (deg) | 90.7, 96.5 | 90.8, 96.7 | 88.1, 96.0 | `scratch-ls-final-loop` |
| Unity-gain frequency at 0.1 and 10 mA (MHz, was 0.50 and 1.28 at tt) | 0.40, 1.14 | 0.48, 1.01 | 0.41, 1.28 | `scratch-ls-final-loop` |
| ref_start fast_us, slow_us | 2.3, 0 | 3.6, 0 | 1.5, 0 | `scratch-ls-final-ref_start` |
| iq_ua (was 47.9) | 49.0 | | | `scratch-ls-final-iq` |
| psrr_db at 10 mA (was 37.2) | 37.2 | | | `scratch-ls-final-psrr` |

These are separate `signoff sim signoff/diotra.toml BENCH --samples 0 -j 2 --out build/signoff/RUN` runs on the extracted core, with `--corner tt` for `iq` and `psrr`. The earlier figures in parentheses are from the design as it stood, in runs `scratch-ls-0su-t`, `scratch-ls-0su-s` and `scratch-ls-0su-f` of `startup` (`-j 1`) and in runs `base-loop`, `base-iq` and `base-psrr` (`-j 1`) of a copy at the previous commit. To see the fix fail, remove `xmsc` from a copy of the kept circuit. overshoot_mv then rises from 0 to 109.0 mV at tt (undershoot_mv 117.4, release_mv 125.4, run `scratch-ls-fail` in that copy).

## Current limit

The sense copy is one 10/0.2 um finger of the pass device (1 : 160) on its own diffusion, and a low-Vt pfet cascode holds its drain at the pass drain. The cascode's gate comes from a replica pfet diode from VOUT that carries the bleed current, so the bleed costs nothing more. The limiter in `ea` compares a copy of the sense current with a threshold of VREF across 1.8 Mohm, buffered by an amplifier of 175 nA and mirrored up twentyfold by equal low-Vt units, and a pfet about 50 times the size of the diode that takes the excess pulls the pass gate up. In operating points of the analog core at tt the limiter draws 0.54 uA with reti low and 0.40 uA with reti high. The failures met while sizing it, each from `signoff sim` of `current_limit` (the amplifier and pass device alone) or of the whole circuit:

- **Replica at 1 V of threshold.** The first replica and cascode were pfet_01v8 of 0.5 um, whose threshold read 0.98 V at tt. The replica's gate sat at 0.17 V, and the bleed fell from 10 to 3 uA. Both are now pfet_01v8_lvt, and the bleed's nfet switch sits below its resistor.
- **Follower out of headroom at ss_cold.** The buffer's nfet follower read 0.78 V of threshold with its source at VREF, and the threshold diode of 0.5/4 um needed 1.21 V, so the follower ran in triode and the flat current fell by a third (0.41 V on the resistor). The follower is now low-Vt and the diode short, and the resistor holds 0.597 V at every corner.
- **Cascode gate grounded in retention.** A switch that grounded the cascode's gate in retention, where the bleed is off, ran the replica diode from VOUT to ground, and the retention quiescent current rose to 67.4 uA at tt. The switch is gone. With the bleed off the replica holds the gate near VOUT, and the sense keeps its headroom.
- **Adaptive bias lost with the cascode.** Without the cascode the old sense device's drain sat near 0.5 V, and its short channel over-read the pass current about twofold. With its drain held at the pass drain, the adaptive bias fell from 10% to 6% of the pass current at light load, and the no-load output rose from 1.228 to 1.233 V and the retention output at no load from 0.923 to 0.939 V. The adaptive mirror is now 13 times the sense diode, which gives 10% again and 1.228 V.
- **Start-up held by the limiter.** Until the threshold was up the limiter saw a threshold of zero, so it held the pass current near 3 mA during power-up, and at ss_cold the output stayed at 0.37 V from 12 to 17.5 us and settled at 19.2 us against 20 us. The buffer's tail was 50 nA into 0.2 pF, and the threshold diode drove 130 um2 of mirror gate. With 175 nA into 0.1 pF and a 0.5 um mirror, start-up took 15.1 us at ss_cold. The mirror that replaced it keeps its gate area near that size for the same reason (see below).
- **Limit set by the amplifier's sink.** With a 20 : 1 output mirror, the amplifier's 34 uA sink at its clamp in the normal mode against 10 uA in retention set the limit 15% apart in the two modes. A 40 : 1 mirror and a sense copy twice as wide bring the gap to about 10%.

- **A second state in retention.** With the sense drain held at the pass drain, the sense current vanishes when the pass device runs in deep triode. In retention the amplifier's fixed tail is off, so its tail then vanishes too, and nothing lifts the gate. The retention bench's DC sweep at 1 mA on the drawn loop landed on that state at 40 C, with VOUT at 1.797 V, the gate at 0.22 V and FB at 0.91 V, while its neighbours at 35 and 45 C regulated at 0.902 V (`signoff sim` on the drawn blocks, tt). A 0.1 uA floor of the tail from the reference's bias (`xmpft`), kept in retention, removes it. The same sweep then stays between 0.9012 and 0.9045 V, and the retention quiescent current rises from 18.05 to 18.41 uA at tt.

Each part was seen to fail once in a scratch copy. With the limiter's output taken off the gate, `current_limit` gave 192, 103 and 286 mA at tt, ss_cold and ff_hot. Without the detector hold (`xmsh`), the start-up pull-down fought the limiter and gave 29.4, 42.1 and 25.3 mA, so ss_cold missed 30 mA. With the threshold mirror halved, which set the short-circuit current to 12.2 mA, `short_circuit` gave a droop at 12 mA of 60.4% at tt, because the output collapsed against the limit. After the output at 12 mA moved into the `droop` bench, the same halved mirror gave 59.1% there (`signoff sim signoff/diotra.toml droop --corner tt --schematic` in a scratch copy, on the schematics because the drawing was not patched).

### Knee inside the rated range

The first limiter acted below 10 mA on cold or mismatched parts. Its threshold diode `xmtd` was a lone 0.5/0.5 um pfet against the ten 10 um fingers of `xmlt`, and its sense copy `xmlc` a 0.84 um nfet against the 6 um sense diode. Both pairs ran near weak inversion, where the narrow devices' threshold shift moved the ratio exponentially: the 200 : 1 mirror gave about 24 : 1 at tt and -40 C. The knee (output 0.5% below its 1 mA value at 1.62 V) moved with temperature, and the rows that load 10 mA or more ran only at the three corners without mismatch.

The project rows `load_range_low` and `load_range_high` now hold the output from 0.1 to 10 mA at -40 and 85 C and at 1.62 and 1.98 V, on 10 mismatch samples at tt and at ff_hot, each sample holding the code that the search rule finds for it at 27 C, 1.8 V and 1 mA (`benches/load_range.sp`). On the circuit before the repair, run `before_lr` (`signoff sim signoff/diotra.toml load_range --corner tt,ff_hot --samples 10` in a worktree of 68e4899 with the new bench and rows added) missed 6 of 20 samples, with 0.9518 V at ff_hot sample 2 and 1.1001 V at tt sample 2 against 1.164 V. At the crossings of ff at -40 C with typical and high resistors (run `lr_cross` of `benches/crossings.toml` in the same worktree) the lowest outputs were 1.0907 and 0.7828 V. After the repair, the clean-clone run on 5ec68cb gives 1.1984 to 1.2099 V at tt and 1.1976 to 1.2103 V at ff_hot over the 10 samples of each. The samples are not the same parts as before, because the redrawn amplifier's devices are numbered in another order.

The repair makes every ratio of the limiter a ratio of equal devices, or of one width at two lengths, in moderate inversion:

- **Threshold mirror.** `xmtd` is one low-Vt 1/4 um unit and `xmlt` twenty of the same unit, so the threshold is 20 times VREF over 1.8 Mohm. In a deck of 40 copies at tt and -40 C the unit's current spreads by 3.9% (sigma) at 0.33 uA. The low Vt leaves the follower 0.15 V of drain headroom at ss_cold, where a pfet_01v8 diode would need 1.2 V of Vsg. The diode ends a strip of its own mirror's units, and the kit's stress parameters give an end finger about 2.5% more current than an inner one at 4 um, which the extraction cannot show.
- **Sense copy.** `xmlc` is a 2/5.2 um nfet against the 6/1 um sense diode, set so the knee lies near 15 mA at tt.
- **Output mirror.** `xmld` is 0.42/1 um and `xmlp` 10/0.5 um, about 50 to 1.

Three attempts failed on the way:

1. **Limiting loop unstable.** With `xmld` at 0.42/1.5 or 0.42/2 um, for a sharper knee, `current_limit` on the schematics swung by 20 to 31 mA at tt and ff_hot. An AC loop gain in a short, broken at the gate of `xmlc`, showed the cause: the node `lx` carries only the diode's excess current, and its pole came below the loop's 10 to 20 MHz crossover. With `xmlp` at 10 um instead of 40 um and `xmld` at 0.42/1 um the loop gain on the schematics has 59 to 71 deg of phase margin and 16 to 21 dB of gain margin at the three corners, against 55 to 60 deg and 20 to 22 dB for the first limiter.
2. **Start-up held by the limiter again.** Units of 2/8 um (2% sigma) put 336 um2 of gate on `thp`, which the 0.33 uA threshold current could not pull down before the output needed its current. The limiter then saw a threshold near zero and held the output at 0.25 V, and start-up took 17.80 us at ss_cold on the extraction against 16.37 us before. The 1/4 um units (84 um2) give 16.47 us.
3. **Resistor channel across the new block.** Stacked above the other blocks of `ea`, the threshold mirror reached the height of the threshold resistor's top channel, whose met2 tracks cross the stack to the corridor. LVS found `lx` joined to VSS, and both DRC decks flagged met2 spacing. The mirror's block is now drawn above that channel.

On the extracted amplifier and pass device alone, the `limit_knee` bench gives a knee of 14.9 to 15.3 mA at tt, 13.6 to 14.1 mA at ss_cold and 16.8 to 17.3 mA at ff_hot from -40 to 85 C, and a short-circuit current of 21.2 to 23.0, 18.9 to 20.9 and 24.9 to 26.9 mA at 1.62 and 1.98 V (run `limit-knee-drawn`). The first limiter gave knees of 11.8 to 18.6, 13.5 to 21.4 and 10.6 to 17.0 mA and currents of 18.4 to 26.1, 19.9 to 28.5 and 17.8 to 25.4 mA in the same bench (run `limit-knee-before`, in the worktree above). With the repair the load rows hold at every crossing of `make crossings`, with 1.1973 V at ff, -40 C and resistors high (run `lr_cross` on the repaired circuit).

Against the clean-clone run on cdf65cf, the clean-clone run on 5ec68cb moved these figures beyond the current limit's. Start-up with 10 mA takes 12.90, 16.47 and 10.55 us against 12.96, 16.37 and 10.63 us. The reference settles after the 10 us ramp at ss_cold in 3.1 us against 4.2 us, and the reference rejection at ss_cold is 53.7 dB against 53.2 dB. The retention undershoot is 145.0 and 183.2 mV at ss_cold and ff_hot against 145.2 and 183.4 mV, and the release after a 10 mA step 0.1 to 0.2 mV lower, as the 10 um output pfet puts less capacitance on the pass gate than the 40 um one. Under mismatch the samples are not the same ones, because the extraction numbers the amplifier's devices in another order: the 30 trimmed outputs span 1.1946 to 1.2075 V against 1.1922 to 1.2067 V, and the model's amplifier offset sigma is 4.94 mV against 4.37 mV at tt, which raises its untrimmed spread from 3.60 to 3.71%. Thirty samples leave about 13% of uncertainty in a sigma, and the change in the offset sigma was not looked into further.

The short in retention at ss_cold still depends on the sense cascode, whose gate the replica leaves near VOUT once the bleed is off. After a short, the sense finger keeps only tens of millivolts across it until that gate falls, so the sense current stays close to the threshold for several microseconds. The new threshold at ss_cold is higher than the first limiter's, whose follower had run out of headroom and held 0.546 V on the resistor, so it waits longer for that current. On the extraction the short-circuit current in retention at ss_cold ends at 23.57 mA with a swing of 0.88 mA over the last 2 us, against 20.59 and 0.43 mA before (runs `whole2` and `sc_before`), so both rows hold with less margin. On the schematics the same case still carries 103 mA 4 us into the short and ends at 32.4 mA, still falling, against 19.5 mA with the first limiter. No row runs the schematics, and the cascode's bias in retention was left as it is. A longer stay in retention before the short makes the case at ss_cold slower: with the short 100 and 400 us after RET rises instead of 14 us, the current stays above 30 mA for 4.0 and 5.0 us instead of 0.98 us, and its swing over the last 2 us is 1.04 and 1.27 mA, above the 1 mA of `short_circuit_swing` (run `sc_stay`, the `short_circuit` deck in a scratch copy of 82d9229 with the time from RET to the short as a parameter). At tt and ff_hot a stay of 400 us changes nothing (run `sc_stay2`). The cause of the slower limit after a longer stay was not separated. All of these runs enter retention 16 us after VIN starts to rise, before the circuit has settled in the normal mode. A part that has settled in the normal mode first fails the swing row at ss_cold even for a short 14 us after RET rises, and from the settled retention state the limit acts only near the end of a 10 us short; no committed bench starts from a settled part. At the crossing of ss, -40 C and 1.62 V with low passives the current in retention is 103.2 mA through the whole 10 us short, against 28.0 mA in the normal mode, and at ff, -40 C and 1.62 V with typical passives it ends at 21.5 and 19.7 mA (run `sc_cross`, `signoff sim benches/crossings.toml short_circuit` on 82d9229).

## Model

- **Amplifier offset above its budget.** The plan gave the amplifier 1.5% of the untrimmed spread, with about 1 mV of offset from the 20/1 um pair. The 30 loop samples of the `model` bench give an amplifier offset sigma of 4.2 mV at every corner, because the folding sinks and the pfet mirror add their own mismatch to the pair's. Three sigma of that is 2.1% of the 0.6 V reference. The untrimmed spread still meets its 5% at 3.5% (3.52, 3.54 and 3.50% at tt, ss_cold and ff_hot), and the search has room for it, so the amplifier was not changed. These figures come from `make yield`, whose model runs are named in the trim yield record.
- **Modelled search one code off at ss_cold.** The first model decided at the DC output of each trial and found code 20 against the transistors' 19. In the transistor search the output is still 3.5 to 3.8% of the previous step away from its DC value when the comparator decides 2 us after the code moves, about 1 mV at ss_cold, and that trial's margin was 0.15 mV. The model now takes the unsettled share from its own deck of the loop stepped between codes and read 2 us after each step, and `code_match` is 1 at every corner. Nothing in the model is fitted to the transistor curve that it is judged against.
- **Mismatch samples in one deck.** Thirty instances of a block in one deck draw independent mismatch, but ngspice parsed 30 closed loops for 438 s against about 2 s for each loop alone. The bench starts ngspice once for each fixed seed (101 to 130 for the loop, 201 to 230 for the comparator).
- **Gmin stepping in the loop's temperature sweep.** A DC sweep of the loop in 5 C steps fell back to gmin stepping at every point. The sweep now steps 12.5 C, and the parameter record keeps the largest residual of the fourth-order fit.
- **Agreement check made to fail.** In a scratch copy whose `model` bench evaluated the model's curve at the reset code instead of the transistors' code, `tempco_error_pct` rose from 0.0005% to 1.41% at tt and the row failed (`signoff sim signoff/diotra.toml model --corner tt --samples 0` in that copy). This is the failure that the plan's review found in a model that ran its own search.
- **Planted amplifier pair fault.** With `tests/faults/ea_pair_size.patch` applied, the amplifier's offset sigma grows and `untrimmed_3sigma_pct` rises from 3.52 to 14.31% at tt (`make fault-ea-pair-size`). signoff refuses a fault aimed at a `[[goal]]`, so that target stands in for the fault's entry and the entry stays open in `signoff/pending`.

## Layout

The reference core is drawn by `layout/refcore.py` from the shapes in `layout/devices.py`. Each failure below is from `signoff run` with `--only drc` or `--only lvs` on the named cell.

- **Contacts crowding the ring corners (licon.2).** The contacts along the sides of a tap ring started 0.1 um from those along its top and bottom, in a test cell drawn to check the device shapes. The side contacts now start 0.2 um in.
- **mcon outside li (ct.4).** The mcon and licon columns of a source or drain step at different pitches, so on a 5 um device the top mcon stood outside the li column. The li column now covers both.
- **Notch on a tap ring (li.3).** An mcon with its own li pad, placed on a ring, left a 0.08 um notch of li between the pad and the ring side. An mcon that sits on li now draws no pad.
- **Implant gap between two rings (psdm.1).** The ladder's and the tree's substrate rings sat 0.4 um apart, so their psdm ended 0.15 um apart. One psdm box now covers the gap.
- **met1 notch beside the ladder heads (met1.2).** The bridge that joins two ladder units at an even tap was 1 um tall, and the tap line in the 0.4 um gap below it came within 0.1 um of the heads of the same net. The bridge now covers the whole height of the heads.
- **Switches far from a tap (LU.2, Magic only).** The switches of the third and fourth tree levels lay more than 15 um from every substrate tap. A p tap strip now crosses the tree under the third level.

The `ref` cell passed both decks and LVS on its first run. LVS drops the dummy transistors and the dummy resistor strips as shorted devices, and merges the two straight segments of `xr` into one 170 um resistor.

The amplifier and the pass device are drawn by `layout/ea.py` and `layout/pass.py` over the same shapes, with the MIM units, the flanked sense finger and the via ladders added to `layout/devices.py`. Both passed the two DRC decks and LVS in `signoff run signoff/loop.toml` after these fixes:

- **Diffusion far from a tap (LU.2, LU.3, Magic only).** One ring for all the nfets and one for all the pfets of `ea` left diffusion more than 15 um from a tap. `ea` now has seven rings of at most two rows each: three on VSS and four n-wells on VIN, `tail` and `sut`.
- **Ring contacts near the tap edge (licon.7, Magic only).** The shared tap ring can end its side contacts 0.115 um from the tap edge. `ea.py` widens each ring so its contacts sit centred, and the shared function is unchanged.
- **`pass` is a Python keyword.** `layout/refcore.py` loads `layout/pass.py` through `importlib`.

The KLayout deck runs with its front-end section off, as signoff sets it, and that section holds the deck's capm rules, so only Magic's MIM rules judge the units. The deck's capm.10 (a capm must not straddle n-well, diffusion, tap, poly, li or met1) was read but not run, and the units, which sit over the amplifier's wiring, were not checked against it.

### Figures moved by the drawn loop

With `ea` and `pass` extracted, the unity-gain frequency at 10 mA fell by about a fifth (1.30 to 1.03 MHz at tt) and the phase margin rose by 2 to 3 deg. The load-step undershoot rose by 6 mV (129.7 to 135.2 mV at ff_hot), the overshoot after the release by 14 mV, and the supply rejection at 10 kHz fell by about 2 dB (36.95 to 34.70 dB at ss_cold). The reference start-up in the whole circuit took 1.4 to 2.3 us longer, and the start-up with 10 mA 0.3 to 1.3 us longer. The extraction adds the wiring of the gate across the 160 fingers and the bottom-plate capacitance of the Miller and feed-forward units, which the schematic's single 200 fF estimate did not hold. These figures come from `signoff sim signoff/diotra.toml` on the drawn blocks against the clean-clone run on 09cfc5e. The current limit of the amplifier and pass device alone moved from 21.3, 18.5 and 22.1 mA on the schematics to 22.2, 18.9 and 23.3 mA on the extraction, at tt, ss_cold and ff_hot.

### Drawn fuse path and comparator

`layout/comparator.py`, `layout/por.py`, `layout/efuse.py` and `layout/fuse_links.py` draw the last four analog blocks over the same shapes. The comparator's left half is drawn through a view of the canvas that draws every box a second time, mirrored about the axis, so the two sides are exact images. The six bit slices of `efuse` are one slice drawn six times. The strips, resistor strings, rings, spines, MIM straps and labels of every block then moved into shared functions in `layout/devices.py`, and an XOR of every leaf's GDS before and after the move was empty. The figures below come from `signoff sim` on the drawn blocks in scratch trees, run by run.

- **Comparator offset sigma raised by the drawing.** With the two nets of each crossing pair on neighbouring tracks, the first drawing gave an offset sigma of 3.19 mV over 30 samples at tt (run `dev_cmp`), against 2.46 mV on the schematic and 3 mV allowed. The extraction held 9.6 fF between midn and midp and 12.5 fF between outn and outp. The schematic with those two capacitors added gave 3.04 mV (run `cc`), so the coupling was the cause: it lowers the differential gain of the integration phase and so raises the latch's share of the offset. Two empty tracks now separate the nets of each pair, which leaves 5.3 and 8.0 fF, and the sigma is 2.50 mV (run `c2`). The offset without mismatch is -0.52, -0.46 and -0.59 mV at tt, ss_cold and ff_hot (run `dev_cmp3`), against -0.45, -0.36 and -0.56 mV from the same bench on the schematic. Sample by sample the offsets differ from the schematic's, because the extracted netlist numbers the devices in another order and a sample's draws land on other devices, so only the sigma compares. The decision takes 11.9, 27.7 and 8.5 ns (run `dev_cmp3`), three times the schematic's, because of the wiring on the latch outputs, which a 2 us half period does not notice.
- **Fault stub sized to a measurable offset.** In a scratch run made while the stub was sized, a 300 um stub on outn moved the offset beyond the bench's search of plus or minus 30 mV, so the offset was not measured at all. The planted 30 um of met2 adds 2.4 fF to outn and gives 6.20, 4.89 and 7.04 mV at tt, ss_cold and ff_hot, while LVS still matches (run `st`).
- **Brown-out missed by the drawn detector.** With `por` extracted, `fuse_read` counted one error at ss_cold: after the brown-out to 0.9 V, rdone fell below 0.2 V at 44.6 us, after the 44 us that the bench allows, against 42.8 us on the schematic. These times come from a brown-out deck of `por` alone at ss_cold, run on the extracted netlist of run `dev_por` and on the schematic, and so do the times below unless a run is named. The slow step was pokb. With the stack's gates at 0.9 V the detect node falls towards 0.05 V only slowly, and the 2/0.25 um pfet that lifts pokb carried 3.4 nA at 37 us and 12 nA at 40 us. Widening it to 4 and 8 um gained only 0.6 and 2.1 us, and moving the 50 fF capacitor of pokb from VIN to VSS gained 0.2 us. A low-Vt pfet of 2/0.5 um cleared rdone at 35.9 us but drew 1.39 uA in `por` at ff_hot (run `dev_por2`). The pfet is now low-Vt 0.5/1 um: rdone falls at 37.27 us in the brown-out deck on the extracted netlist of run `dev_por3`. In that run the trip points are 1.270, 1.413 and 1.128 V, and `por` draws 0.24, 0.20 and 0.53 uA at tt, ss_cold and ff_hot, against 0.47 uA at ff_hot with the first drawing in a scratch run of the `por` bench.
- **Met4 over a MIM counts as wiring.** Magic counts met4 over the MIM area as wiring on the top plate (about 84 aF/um2), which put about 100 fF more on the timer capacitor and 11 fF on the detect node of `por` with full met4 plates. `por` uses `mim_strip_bank`, whose met4 is a 1 um strip. The MIM units of `ea`, `pass` and `comparator` keep full plates, which add about 4% on their top plates in the extraction.

- **Strip heads left out of the read.** Extraction gives no resistance, so the contacted heads of every poly strip are missing from the read as well. The same sheet solution gives about 103 ohm for each two-contact head of the sense strips in `efuse` and 45 ohm for each link head. The 10 kohm loads carry equal heads, so they cancel, but the 1.5 kohm reference gains about 206 ohm against 90 ohm on an intact link, which moves the normal threshold from about 1.5 to about 1.6 kohm. The margin resistor's two heads add as much again, so the margin threshold moves from about 3.2 to about 3.5 kohm. The normal read then keeps a factor of 3.1 to the 5 kohm blown link and 3.5 to the 450 ohm link, and the margin read a factor of 1.4 to the 5 kohm link and 1.8 to the 2 kohm one. This shift was estimated, not simulated.

### Program current

The tester blows a link with VIN held at 1.98 V, and the current through an intact link and its program switch must reach 10 mA at every corner. The link model covers the 0.5 x 1.35 um neck alone (146.6 ohm at tt, about 168 ohm at ss_cold and 129 ohm at ff_hot), and extraction gives no resistance. `layout/fuse_links.py` therefore solves each drawn head as a resistive sheet: the kit's 48.2 ohm a square of poly from a cross-section of the neck into the drawn cuts, each cut 152 ohm to the metal over it. The worst head is written to `build/layout/fuse_links_heads.spice`, and `efuse` puts two of them in series with the link.

Each head holds 60 cuts, so the count alone gives 2.5 ohm a head, and with that the bench gives 11.85, 10.59 and 12.75 mA (run `a0`). The solved head is 45.0 ohm, because the current leaves a neck only 0.5 um wide and crowds into the few cuts nearest it. With no shape allowed within 1 um of the neck, the first cuts sit 1.1 um from it. The program current on the drawn blocks is then 7.91, 7.29 and 8.29 mA at tt, ss_cold and ff_hot, with the switch at 15.4, 13.5 and 20.2 ohm (run `dev_prog`). The row stays open. Three attempts were made with the same bench and the solved heads:

| Attempt | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 1 | as drawn: cuts 1.1 um from the neck, 12 x 5 cuts a head, 50 um switch | 7.91 mA | 7.29 mA | 8.29 mA | `dev_prog` |
| 2 | cuts 0.1 um from the neck, inside the keep-out (28.4 ohm a head) | 9.09 mA | 8.31 mA | 9.61 mA | `a2` |
| 3 | attempt 2 with a 100 um switch of 20 fingers (7.5 ohm at tt) | 9.39 mA | 8.56 mA | 10.15 mA | `a3` |

A wider head of 22 x 8 cuts takes 43.7 ohm against 44.7 ohm in the same solution, so more cuts do not help. Ideal cuts 0.1 um from the neck still leave 11.5 ohm of spreading in each head. Even with a switch of no resistance, the neck and two heads of attempt 2 allow 9.73 mA at tt and about 8.8 mA at ss_cold, so the 10 mA cannot be reached at 1.98 V with this neck. The heads use the typical poly sheet at every corner, so at ss_cold, with resistors high, the figure is optimistic. The drawing keeps the 1 um keep-out and the 50 um switch, because attempts 2 and 3 break the keep-out and a larger switch adds leakage and capacitance to every link's read for no pass. The 10 mA can be reached only with a shorter or wider neck, or a higher program supply.

## Temperature under mismatch

`make tempco-mismatch` runs the `tempco` bench with 10 mismatch samples at each corner on the extracted reference core, with the amplifier, pass device and comparator as schematics. It takes about 70 CPU-minutes, so it stays out of CI. The worst outputs from -40 to 85 C, with the code found at 27 C and TREF moved by 0 and 9 mV each way:

| Corner | Lowest output | Highest output | Drift of the nominal search |
|---|---|---|---|
| tt | 1.1881 V (sample 6) | 1.2175 V (sample 6) | 29.2 to 41.6 ppm/C |
| ss_cold | 1.1857 V (sample 9) | 1.2201 V (sample 10) | 25.4 to 76.8 ppm/C |
| ff_hot | 1.1879 V | 1.2187 V | 35.6 to 52.9 ppm/C |

The limits are 1.164 and 1.236 V. The tt samples come from `make tempco-mismatch` before its configuration named the corners, so it drew samples at tt alone. The other two rows come from `signoff sim benches/tempco_mismatch.toml tempco --samples 10 --corner ss_cold,ff_hot` after the corners were added. Both runs used the circuit and drawing of the commit that drew the core, and the same fixed seeds that `make tempco-mismatch` uses now.

## Crossings

`make crossings` runs the shortest benches at six corners beyond the three of the sign-off: ff at 85 C and 1.62 V, ss at -40 C and 1.98 V, each process with its passives at the other extreme (ss, -40 C, 1.62 V with resistors and capacitors low, ff, 85 C, 1.98 V with them high), and ff at -40 C with typical and with high passives, which `load_range` needs. The figures below come from one `make crossings JOBS=2` on the extracted core, made after the load-step repair and the hardened logic, when the first four corners were the only ones. The `load_range` runs at all six are in the current limit's notes above. Every block works at each crossing, and the trimmed output lies between 1.1979 and 1.2011 V. Every row held, with three thin margins:

| Crossing | Figure | Limit |
|---|---|---|
| ff, 85 C, 1.98 V, passives high | undershoot 145.2 mV | 150 mV |
| ff, 85 C, 1.98 V, passives high | supply rejection 35.4 dB | 34 dB |
| ss, -40 C, 1.62 V, passives low | quiescent current 62.5 uA | 60 uA at tt only |

The quiescent current is bounded at the typical corner only, so signoff reports it as missed at that crossing and `make crossings` exits with an error. The low resistors raise the divider and bleed currents from 20 to about 25 uA, which accounts for most of the rise, and the stronger bias of the fast pull-down adds about 1.5 uA. An earlier run on the schematic, before the load-step repair, gave 148.6 mV, 35.9 dB and 60.9 uA for the same three figures.

## Fuse read path

The figures in this section come from `signoff sim` runs of the named bench on the schematic of `por` and `efuse`, in scratch configurations that list the two cells, at the corner named.

### Power-on detector

- **pok early on a ramp.** Without a capacitor on the detect node, pok rose at 0.98 V on the 10 us ramp and at 0.77 V on the 100 us ramp at tt, because the 290 um nfet stack takes microseconds to settle and the node floated up with VIN. 0.2 pF of MIM on the node holds it low until the stack has settled.
- **No operating point at ss, -40 C.** nfet_01v8 of 0.42 um width and about 20 um length gives NaN in the ss model at -40 C. The stack devices are 0.5 um wide.
- **Hysteresis of 250 to 400 mV.** A switched pull-up pfet in parallel with the detector's pfet, at full and at a quarter size, gave far more than planned, most of it from the delay of the stack on the ramp. The detector now shorts 1.5 of the 14.5 stack units while pok is low (about 80 mV), and the trip points are measured on a 1 ms rise and fall.
- **Logic pull-ups too weak at low VIN.** pfet_01v8 of 0.5 um length needs about 0.86 V of gate drive for 100 nA at tt, so pokb lagged VIN by 0.3 V and rd pulsed to 0.71 V at 0.72 V of VIN on the slow ramp. The logic of `por` uses 0.15 um pull-ups.
- **Leakage of the detect inverter.** With pok high the detect node sits about 0.2 V below VIN, and a 0.15 um pfet there leaked 0.5 uA at ff_hot. A pok-gated series pfet stopped the brown-out from working at ss_cold, because pokb could not rise at 0.9 V. One 2/0.25 um pfet leaked 0.2 nA at ff_hot and drove 35 nA at 0.9 V and ss_cold. The drawn detector replaced it with a low-Vt 0.5/1 um pfet (see the drawn fuse path under Layout).
- **rdone kept through a brown-out at ss_cold.** An early version did not clear rdone when VIN fell to 0.9 V at ss_cold. A weaker keeper (0.42/2 um), a wider reset nfet (2 um) and the short pull-ups above fixed it together, and the cause was not isolated.

- **Read pulse too long at a crossing.** `make crossings` with `fuse_read` gave rd 2.10 us and pok to the end of rd 2.10 us at ff, 85 C and 1.98 V with resistors and capacitors high, against 2 us, and 0.84 us at ss, -40 C and 1.62 V with them low (run `crossings-fuse`). The timer is res_high_po against MIM, so it moves with both passives. Its capacitor is 1.8 pF instead of 2 pF, and rd then spans 0.75 to 1.81 us over the three sign-off corners and the four crossings (run `crossings-fuse2`).

### Sense latches

- **Latch too slow at 1.0 V.** With 5 kohm loads and the latch pfets' wells on VIN, the taps sat low and body effect nearly cut the pfets off, so one bit took about 1 us. The loads are 10 kohm and each latch pfet has its well on its own tap.
- **Threshold drift at 1.0 V and ss_cold.** A regular-Vt pfet bypassing the margin resistor stayed near 10 kohm, which moved the normal threshold to about 3.4 kohm. The bypass is a low-Vt 8/0.35 um pfet.
- **Latch decisions that follow the time step.** The latch regenerates in nanoseconds, and with steps of several nanoseconds across the release ngspice's trapezoidal integration settled it on the wrong side, so fine and coarse steps disagreed. 32 fF on each side slow the regeneration to about 3 ns, and the block bench `efuse` forces short steps for 200 ns after each rise of rd.
- **Mismatch steering the latch.** A slow end of the equalize pulse let the mismatch of the equalizing nfets in subthreshold steer the latch, and a weak equalize left the cleared state in place, up to 10 wrong bits in a mismatch sample. The pulse now ends in about 1 ns with strong pull-downs, and the loads on the two sides are balanced with a dummy inverter and an off nfet.
- **Release before the legs settled.** Weaker enable and equalize drivers, tried to cut leakage at ff_hot, made the enable take 150 ns at 1.0 V and ss_cold, so the latch released before the legs had settled. The enable pfet is 4/0.15 um, the equalize pfets 2 um wide, and the delay longer.
- **A delay resistor whose model loses its temperature coefficient.** The 200 kohm resistor that delays the release of the latches was res_xhigh_po, which loses its temperature coefficient in ngspice. It is res_high_po of 0.35/200 um. `fuse_read` then read every bit right at the three corners and in 10 mismatch samples at each (run `hp1`).
- **One wrong bit at 1.0 V, ss_cold, sample 9.** The 0.42 um equalizing nfets barely turn on at 1.0 V and -40 C, and their mismatch tilted the two sides. An nfet now shorts the two sides during the equalize pulse.

### Whole read path

- **Reads that depended on the time step.** In `fuse_read`, with `por` driving rd, an earlier version of the latches read two 5 kohm links as 0 on the 100 us ramp at tt with 20 ns steps, and a 2 kohm link as 1 in the margin read at ff_hot with 5 ns steps, which was right with 0.2 ns steps. With 1 ns steps every case was right at every corner, but a run took 5.6 minutes. The final latches read 8 to 14 bits wrong at the three corners with 5 ns steps. The bench sets `.options trtol=1`, which holds the steps short across each decision, and with it the final latches read every case right at the three corners with steps of at most 10 to 50 ns, in about 40 s a run. With 10 mismatch samples at each corner no bit was read wrong (run `frmc1`).
- **Trip points lag a fast ramp.** On the 100 us ramp the rising trip reads 1.32, 1.46 and 1.18 V at tt, ss_cold and ff_hot against 1.26, 1.40 and 1.12 V on a 1 ms ramp, and on the 5 us brown-out pok fell only once VIN had reached 0.9 V. `fuse_read` takes both trip points from a rise and a fall of 1 ms, and prints the trip on the 100 us ramp beside them.
- **False edges near zero supply.** Against half of VIN, an output floating at a few tens of millivolts near zero supply read as a rising edge, which gave a trip point of 0.004 V at ff_hot. Below 0.6 V of VIN the probes compare with 0.3 V.
- **Figures lost between runs.** Each `tran` opens a plot of its own, so figures set with `let` in one case were gone at the end of the bench. They live in the constant plot, set before the first run to values out of range.

### Power-up of the whole circuit

- **An ideal load on an unpowered output.** Once `trim` ramped VIN from zero, its ideal 1 mA sink drove VOUT to -28.8 V before the supply was up. The fast pull-down's coupling capacitors then lifted its source node to 24 V as VOUT recovered, and the loop settled 12 mV low (1.2058 against 1.2181 V untrimmed, at tt), so the search took code 17 instead of 18. The sink is switched on at 12 us, once VIN is up, as a tester applies its load. The search then gave code 18 and 1.2013 V again (run `tr2`).
- **The logic's simulation runs once in a session.** `startup` took its final values from an `op` before its transient. With the logic in the top, the transient then failed with "This VVP simulation has already run and can not be reused", also after `reset`. `startup` and `fuse_startup` take the final values from a copy of the analog core with the code forced on the ladder, whose operating point at time zero of the transient is its DC solution.
- **Fault seen to fail.** With `tests/faults/fuse_sense_ref.patch` applied to a copy, `fuse_read` at tt counted 2 errors, the two 2 kohm links of the margin read, which read 1. The normal read still passed there, because the threshold fell to just above three intact links.
- **Spread check seen to pass.** `tests/check_spread.sh`, which the `ea_pair_size` fault runs in signoff's planted copy, printed 3.52% on the clean tree.


The fuse benches were run at the same four crossings, outside `make crossings` and without the other benches, with `signoff sim benches/crossings.toml`. `fuse_startup` settled within 9.65 to 12.20 us with code 25 on the pins (run `crossings-fuse`, before the timer change of the read path). After that change `fuse_read` read every bit right, with the rising trip at 1.115 to 1.405 V, at least 65.9 mV of hysteresis, rd of 0.75 to 1.81 us, at most 0.195 mA through a link and at most 0.95 uA after the read (run `crossings-fuse2`, which also ran the three sign-off corners). The other benches were not run again at the crossings after the read path was added.

## Retention mode

The figures in this section come from scratch decks of the analog core on the schematic, with reti driven from a source and the ladder at the reset code (run names `rs_*` for the 0.01 to 1 mA step after an entry at 10 uA, `rx_*` for entry and exit at 1 mA), or from `signoff sim signoff/diotra.toml` runs of the named bench through the RET pin, on the extracted reference core, in the run folder named.

- **Switched coupling kicked the gate at entry.** The first retention coupling was 8 or 16 pF switched onto the fast pull-down node `fps` with reti, its plate held at VSS in the normal mode. At entry the empty plate pulled `fps` down, the common-gate device pulled the pass gate down, and VOUT jumped up by about 50 mV before it fell towards 0.9 V (`rs_v4`, tt). A 12.8 pF extra Miller capacitor switched in the same way took VOUT to 1.67 V (`rs_v3`, tt). No switched capacitor was kept.
- **Larger coupling held in both modes slowed light-load settling.** 20 pF on `fps` in both modes lowered the normal undershoot from 119.0 to 109.7 mV at tt and from 133.9 to 122.2 mV at ff_hot (run `n2`). But a rising VOUT lifts `fps`, the 0.76 uA sink takes five times longer to return it with 20 pF, and while `fps` is high the compensating sink on `nf1` unbalances the amplifier. With 10 uA of load the normal output then sat at 1.147 V instead of about 1.21 V from 15 to 20 us after the start of the supply ramp, and the retention entry dipped to 0.859 V at tt (`retention_step`, run `rt4`). `startup` rose from 13.2 to 16.3 us at ss_cold. The coupling went back to 4 pF, and `startup` measured 11.3 and 13.2 us at tt and ss_cold again (run `var2/s1`).
- **Capacitor on the reference node.** 2 pF on `vr`, meant to slow the change of reference between modes, loaded VREF through the closed switch, and `ref_start` rose from 2.3 to 4.1 us at tt and from 3.6 to 5.6 us at ss_cold (run `n2`). It also slowed `startup` at ss_cold to 16.3 us (run `var1/s1`). Without it, entry and exit at 1 mA showed no overshoot and no dip below the retention level at tt, ss_cold and ff_hot (`rx_nc`), so it was removed.
- **Narrow copy carried twice its share.** The 0.25 uA copy that biases `nfix` in retention was first 1/2 um against the 4/2 um diode and carried 0.5 uA, because narrow pfets carry more per micron here. It is 2/4 um.
- **Retention iq.** With the bleed, the fixed tail current, the gate hold bias and the start-up detector's tail switched off, and `nfix` at a quarter, the IP draws 18.69 uA in retention at tt (`retention_iq`, run `rt1`). The amplifier and its bias take 5.5 uA of that, above the plan's 4 uA, because the adaptive tail and its bias branches still draw about 4.4 times the tail current.

- **Exit overshoot seen to fail.** With the gate of `xmsc`, which holds the start-up detector off while VOUT is above an nfet threshold, tied to VSS in a scratch copy, the detector fired as RET fell and `retention_exit` gave an overshoot of 232.8 mV against 36 mV at tt, and the row failed (run `var3/f2` on a7c79fb). This is the burst that R4.6 of the design review describes.
- **Retention current seen to fail.** With the bleed switch's gate tied to VSS in a scratch copy, so that the bleed stays on in retention, `retention_iq` rose from 18.69 to 24.14 uA at tt and the row failed (run `var3/f1`).

- **Time reversal in the co-simulation.** After the limiter was redrawn, the retention bench's search at ss_cold ended with "Error: time reversal (5.6008064e-05->5.600785417e-05) in Icarus Shim VPI!" in the clean-clone run on 96ea1c4, and the bench failed. RET rose through its 10 ns edge at 56 us, the logic took the edge, and ngspice then rejected a time step and went back 0.2 ns behind the logic's time. The shim waits for ngspice to catch up and reports the gap, and the bench counts every such line as a failure. RET now rises in 100 ns in that bench, as a VIN-level signal from the always-on domain may, and the search and the sweeps at ss_cold give code 19 and 0.9034 to 0.9081 V, the figures of the run before the redraw (`signoff sim` of the bench with the slower edge, and the clean-clone run on 5ec68cb).

### Undershoot in retention

The 0.01 to 1 mA step in retention must dip by at most 100 mV. The pass current rises from 17.5 uA (the load and the divider) to about 1 mA, and the pass gate must move about 260 mV at tt (1.208 to 0.949 V in `probe_c`, a probed copy of `rs_c`), more than the plan's 176 mV, because the device leaves weak inversion near 1 mA. The Miller path moves the gate at most one for one with VOUT, so about 2.8 pC more must reach the gate within about 300 ns if VOUT is to stay within 100 mV. Any device that takes that charge from a dip of VOUT without quiescent current conducts its bias current times exp(dV / n Vt), which is about five times at a 60 mV dip, so the charge source needs about 1 uA of bias in both halves of a balanced pair, and the retention budget of 20 uA has 1.3 uA left. Every attempt is listed. The row stays open with the figure of the committed design.

| Attempt | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Start | retention as first built, 4 pF coupling | 149.5 mV | 119.9 mV | 160.0 mV | `rstep_tt`, `rstep_ss`, `rstep_ff` |
| 1 | 8 pF more coupling switched in with reti | 134.6 mV | | 141.3 mV | `rs_c8` |
| 2 | 16 pF more, switched in | 130.4 mV | | 136.9 mV | `rs_v4` |
| 3 | 16 pF more, held in both modes, and the fast pull-down's bias kept three times higher in retention | 119.6 mV | | 123.6 mV | `rs_c` |
| 4 | 16 pF more held in both modes, with the Miller capacitor halved | | | 133.6 mV | `rs_cc2` |
| 5 | 16 pF more held in both modes, with twice the adaptive gain | | | 141.5 mV | `rs_k2` |
| 6 | 16 pF more held in both modes, and a dip detector: a pfet coupled from VOUT through 4 pF, biased at about 25 nA, drives a current-limited nfet pull-down on the pass gate in retention | 131.1 mV | 110.0 mV | 138.1 mV | `rs_s6` |

Attempt 3 came nearest, but its 1.2 uA bias against a tail of 1.8 uA unbalanced the folded cascode, FB sat 16 mV above VRET, and the retention output rose 3.5% (0.948 V against 0.921 V expected at the reset code), so it fails the retention output rows instead. Attempt 6 fired on the slope of every entry and, in its first forms, kept VOUT near 1.1 V for tens of microseconds after RET rose (`rs_s1` to `rs_s5`). In the form listed it settled, but with an offset of 11 to 22 mV at VOUT, and the gain was small. Attempts 3 to 6 also held the larger coupling in the normal mode, which the note above rules out. The committed design is the start of this table with the bias changes, and `retention_step` through the RET pin gives 157.2 mV at tt and 127.8 mV at ss_cold (run `var2/s1`). The clean-clone CI run on 39fbe86 gives 157.4, 127.8 and 167.0 mV at tt, ss_cold and ff_hot, and the run on 3be21fc, with the shorter print steps, 156.9, 128.1 and 165.5 mV. With the current limit and the drawn loop, the clean-clone run on 77ad982 gives 175.4, 145.2 and 183.4 mV. The sense cascode and the tail floor change the light-load bias, and the extracted gate and Miller wiring slow the first decade.

### Logic

- **reti one clock early.** A RET that rose in the clock in which a search was armed reached reti for up to 4 us before HALF fell, so the amplifier would have switched to VRET just before the first trial. `diotra_ctl` marks that clock and the clock of a program request as busy.
- **reti through a brown-out.** reti also takes pok, so it falls as soon as VIN drops below the trip point, before the read path clears rdone.

### CI time

The first clean-clone `.ci/run` with the retention mode took 47.4 minutes on 8 cores, against 16.5 minutes before it. The entry, exit and step benches were then cut to 45 to 47 us of simulation and the retention search to 72 us, and the drawn core's sign-off was run alongside the whole circuit's. The second run, on 39fbe86, took 53.2 minutes, because the cores were already full and the faults took 965 s against 606 s. The largest users were the 33 runs of `trim`, `tempco` (up to 14 minutes for one corner) and `model`, each a sequence of whole-circuit transients.

The cause was the print step of the transient benches. ngspice caps its time step at the print step of `.tran` when no maximum step is given, so `trim` (10 ns over 60 us), `load_step` (2 ns over 60 us) and the start-up, exit and step benches (5 to 10 ns) took thousands of forced steps between the events. At tt, `trim` took 8026 time points and 23247 iterations with 10 ns and 3010 points and 14134 iterations with 100 ns, with the same code and the same output to 7 digits. The print steps were raised to 100 ns for `trim` and the retention entry of `retention_loop`, 20 ns for `load_step`, 50 ns for the start-up, exit and step benches and 500 ns for the 1 ms ramp of `ref_start`, and the `fuse_read` steps to 20 to 100 ns (1 us on its 1 ms ramp), where `.options trtol=1` still holds the steps short across each latch decision. Every code stayed the same at the three corners. The figures moved by at most 0.7 mV (the load-step undershoot, 117.1 to 117.8 mV at tt, and the retention undershoot, 167.0 to 165.5 mV at ff_hot) and 0.03 us (the reference start-up). The clean-clone run on 3be21fc took 16.2 minutes, with 570 s for the spec phase and 375 s for the faults, and `fuse_sense_ref` was still caught with 1 to 3 errors in every sample.

The current limit added `short_circuit` (six whole-circuit runs) and raised the clean-clone run on 09cfc5e to 19.4 minutes. Drawing the loop made every whole-circuit bench simulate the extracted amplifier and pass device, and the run on 77ad982 took 30.8 minutes (spec phase 1176 s, faults 645 s), 0.8 minutes over the aim. `short_circuit` then carried three copies of the analog core for its DC values beside the one under test, and its runs took 230 to 295 s each. The output at 12 mA and 1.62 V moved into its own operating-point bench, `droop`, and the short-circuit run was cut from 60 to 52 us, which still leaves 5.8 us after the slowest recovery. The figures stayed the same to the last printed digit (20.593 mA, 0.43154 mA and 6.1985 us at ss_cold in retention). The run on 6797d24 took 27.1 minutes (spec phase 993 s, faults 608 s).

Drawing the fuse path and the comparator made every whole-circuit bench simulate four more extracted blocks and added `signoff/fuse.toml` and `signoff/comparator.toml`, which run alongside the others on one core each. The clean-clone run on cdf65cf took 33.9 minutes (spec phase 1114 s, faults 870 s), 3.9 minutes over the aim. The spec phase grew by 121 s. The faults grew by 262 s: `fuse_sense_ref` now redraws every leaf, and the `ea_pair_size` fault runs `tests/check_spread.sh`, whose `model` bench at tt runs once on the clean copy and once on the planted one, each on one core, and whose 30 comparator samples now simulate the extracted comparator. Its planted run alone took the last 6.8 minutes, with the other cores idle. Without mismatch, the whole-circuit figures moved by at most 0.12% against the run on 6797d24 (the reference start-up at ss_cold, 4.242 to 4.247 us), and the fuse read figures by the change of the detect inverter. Under mismatch the samples are not the same ones: the extraction numbers the comparator's devices in another order, so each sample's draws land on other devices. Ten of the 30 trim samples found a code one step away from the earlier run's, and the trimmed outputs span 1.1922 to 1.2067 V against 1.1933 to 1.2066 V.

The redrawn limiter added the `load_range` rows, 20 whole-circuit mismatch samples of about 40 CPU-seconds each, each a DC search of five operating points at 27 C and three-point load sweeps at the four ends of the supply and temperature ranges. A first version of the bench with 23 load points a sweep took about 96 CPU-seconds a sample, most of it in gmin stepping at -40 C. Three load points and KLU, which gave the same figures to the printed digits, brought it to about 40 s. The clean-clone run on 5ec68cb took 35.7 minutes on 8 cores, with 1288 s for the spec phase and 826 s for the faults, and 198.8 CPU-minutes (193.9 user and 4.9 sys). A later clean-clone run on 32a0c98, which simulates the same circuits with the same benches, took 39.9 minutes, with 1471 s and 890 s for the two phases, and 225.8 CPU-minutes (220.8 user and 5.1 sys), so the same work spreads by about 14% between runs on this machine. Both are over the 180 CPU-minutes of the budget, and `ci_time` stays open in `signoff/pending`.
