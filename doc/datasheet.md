# DIOTRA datasheet

DIOTRA regulates a 1.62 to 1.98 V input to a trimmed 1.2 V rail for loads of 0.1 to 10 mA from -40 to 85 C. It needs no output capacitor beyond the 200 pF of decoupling that the supplied core brings. The measured figures are in the results table of the README, each with the run and corner that produced it. The few figures quoted here come from the same `signoff run signoff/diotra.toml`, at tt, with the reference core extracted from its drawing. The exceptions are the tree resistance, from the `ladder_tree` bench at ss_cold, and the reference level and current, from the `ref_temp` bench at tt, both run with `signoff sim` on the extracted core, and the areas, from the LVS check of `signoff run signoff/refcore.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V input |
| VSS | supply | ground |
| VOUT | output | 1.2 V rail, 0.1 to 10 mA |
| TREF | input | tester's 1.2 V reference, through the tester's own 1 kohm |
| TCLK | input | trim clock, 250 kHz, stopped low or high in operation |
| RST_N | input | asynchronous reset of the trim logic, active low |
| TRIM | input | starts a search on its rising edge |
| CODE[4:0] | output | trim code, for the microcontroller to store |
| DONE | output | high once a search has finished |

## Operating conditions

| Parameter | Value |
|---|---|
| Input voltage | 1.62 to 1.98 V |
| Load current | 0.1 to 10 mA |
| Output capacitance | 200 pF of core decoupling, no other |
| Temperature | -40 to 85 C |
| Quiescent current | 47.9 uA at tt, no load (divider 10 uA and bleed 10 uA included) |

## Trimming on the tester

Hold RST_N low once VIN is up, then release it. The trim logic resets to code 10000 with the half step applied, which gives the untrimmed output. Run TCLK at 250 kHz, connect the 1.2 V reference to TREF through 1 kohm, and raise TRIM. The logic samples TRIM on each falling edge of TCLK, and a search starts on the first falling edge that finds TRIM high after one that found it low. TRIM is otherwise ignored, so it may stay high after the search.

At each rising edge of TCLK the comparator decides whether VOUT is above TREF, and the logic moves the code at the following falling edge. Each code therefore has 2 us to settle. While searching, the ladder tap is 2 x code, half a step above its final place. The search keeps the largest code whose trial output is still at or above TREF, and when DONE rises the tap moves to 2 x code + 1. The output then lands within half a step (0.35%) of TREF, plus the comparator offset. A search takes six falling edges from the start. Read CODE[4:0] once DONE is high, and stop TCLK to save the comparator's switching current.

Raising the code lowers VOUT by about 0.7% a step. The 32 codes span about plus and minus 11% around the untrimmed output.

## Blocks

| Block | File | Notes |
|---|---|---|
| Reference | `cells/ref.spice`, `layout/ref.py` | Beta multiplier and subthreshold stack, scaled by a 3 : 12 divider to 0.609 V at tt, 4.4 uA at tt. Sinks a 1 uA PTAT bias for the amplifier. Drawn and extracted. |
| Error amplifier | `cells/ea.spice` | Folded cascode with a low-Vt PMOS pair, 12 pF Miller capacitor, tail of 1 uA plus 5% of the pass current clamped at 29 uA, start-up and fast pull-downs on the pass gate. |
| Pass device | `cells/pass.spice` | pfet_01v8 of 1600/0.2 um, 1:500 sense copy, 53 kohm divider legs, 8 pF across the top leg and a 120 kohm bleed. |
| Ladder | `cells/ladder.spice`, `layout/ladder.py` | 64 res_high_po half steps of 210 ohm and a 6-level nfet tree, 10.0 kohm at ss_cold. Drawn and extracted. |
| Comparator | `cells/comparator.spice` | StrongARM with an SR latch, 20 pF of MIM on TREF, 2.46 mV offset sigma at tt. |
| Trim logic | `rtl/trim_sar.sv` | 5-bit binary search on the falling edge of TCLK. |

## Area

The reference core is drawn: the reference with its start-up (`ref`) and the trim ladder with its tap tree and inverters (`ladder`). The areas below are those that the LVS check of `signoff run signoff/refcore.toml` reports for each leaf cell.

| Cell | Size | Area |
|---|---|---|
| `ref` | 133.6 x 160.9 um | 21,487 um2 |
| `ladder` | 406.8 x 46.3 um | 18,844 um2 |
| Reference core, both cells | | 40,331 um2 (0.040 mm2) |

The plot below stacks the two cells in the top cell `refcore` (406.8 x 212.2 um). That arrangement only serves the plot and is no floorplan. The 150 um strips of the scaling divider set the height of `ref`.

![Layout of the reference core: the ladder with its tap tree below, the reference above](refcore.png)

The amplifier, the pass device and the comparator are not drawn yet. Their MIM capacitors alone (12 pF Miller, 4 pF fast pull-down coupling, 8 pF across the divider and 20 pF on TREF) are estimated at about 22,200 um2.
