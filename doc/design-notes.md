# Design notes

Each note records a failure met while designing DIOTRA, its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner on the schematic.

## Reference

- **Second operating point.** The reference settled with its unscaled output near 0.45 V. The nfet cascodes were gated by that output and formed a loop with two stable states. The cascodes are now gated from `a2`, and the follower's cascode is a low-Vt device to keep its headroom.
- **Starved core device.** The eight-unit device had only 15 to 35 mV across it because the cascode gate `a2` sat too low. The diode `xma2` was narrowed and the cascode `xmnc2` widened.
- **Supply rejection of 42 to 45 dB.** The mirror outputs' pfets saw the whole supply swing while the diode did not. Their gates now come from the cascode drain and the follower's drain is cascoded, which gives 57 dB at 10 kHz (`ref_temp`, tt).
- **No start at ss_cold.** `x2` floated up with the supply while the sinks were off and cut off every pfet cascode. `xmsx` now holds `x2` low while the start-up is active. The pull-up of the detect node was also moved from `pg` to a stack from VIN, because from `pg` it stopped near 0.8 V.
- **Slow start at ss_cold (3.7 us).** A strong injector held `pg` near `ng`. Smaller injectors (1/1 um) bring it to 1.1 us (`ref_cell_start`, ss_cold).
- **Residual start-up current.** The detect pull-up still draws 27.5 nA at ff_hot once the core runs. Almost all of it flows from VIN to ground and not into the core (1.4 pA). A longer stack cut it to 10.8 nA but slowed the ss_cold start to 6.5 us, so four devices were kept.
- **Process term smaller than planned.** The Vgs of the CTAT device moves only about 15 mV between corners on this kit, so the threshold-tracking bias of the plan was not added. The reference stays within -2.2% to +3.4% over process and 3-sigma mismatch (`ref_temp` with 30 mismatch samples at each corner, run while the reference was designed).

## Ladder

- **Slow switches at ss_cold.** One-micron switches measured 80 kohm in series at ss_cold against 14 kohm at tt, because their gate drive is near threshold with body effect. The widths are now graded from 3 um at the leaf to 10 um at the root, 8.2 kohm worst case (`ladder_tree`, ss_cold).
- **FB capacitance above budget.** Switches left on in unselected branches tie the whole tree to the ladder, so FB sees about 0.96 pF rather than one path. Halving the widths would meet 0.6 pF but double the resistance. The widths were kept because the 8 pF across the divider's top leg cancels the FB pole, and the phase margin stays above 83 deg (`loop`).

## Comparator and logic

- **Offset and a sign bias.** The NAND latch loaded the two latch sides unequally, depending on the held state. Identical inverters now buffer both sides ahead of the NAND latch.
- **Glitch on a repeated decision.** Both latch sides fell to about 0.8 V before resolving, so both buffers set and reset the NAND latch together. A weaker tail and low-threshold first buffers remove it. The offset bench counts DEC toggles to catch it.
- **Two logic steps per clock.** With separate low and high thresholds, the clock bridge passed through the unknown state, and Verilog counted 1 to X and X to 0 as two falling edges. The clock bridge now has one threshold.
- **Reset never reached the logic.** With RST_N low from time zero the bridge produced no falling edge, so the registers stayed unknown and the first search went wrong. The trim bench now asserts RST_N after power-up, as a tester does.
- **A search from TRIM already high.** After reset the sampled TRIM was 0, so a TRIM held high through reset started a search. The sampled value now resets to 1.
- **Balanced latch at the operating point.** With the clock stopped, the operating point put the comparator's NAND latch at its balanced state, drawing 45 uA and doubling the quiescent current (92 uA in `iq`, tt). One pull-up of the latch is now wider, so the operating point lands on a stable state (47.5 uA in `iq`, tt).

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

## Crossings

`make crossings` runs the shortest benches at four corners beyond the three of the sign-off: ff at 85 C and 1.62 V, ss at -40 C and 1.98 V, and each process with its passives at the other extreme (ss, -40 C, 1.62 V with resistors and capacitors low, ff, 85 C, 1.98 V with them high). Every block works at each of them. Every row held, with two thin margins:

| Crossing | Figure | Limit |
|---|---|---|
| ff, 85 C, 1.98 V, passives high | undershoot 148.6 mV | 150 mV |
| ff, 85 C, 1.98 V, passives high | supply rejection 35.9 dB | 34 dB |
| ss, -40 C, 1.62 V, passives low | quiescent current 60.9 uA | 60 uA at tt only |

The quiescent current is bounded at the typical corner only. The low resistors raise the divider and bleed currents from 20 to about 25 uA, which accounts for most of the rise.
