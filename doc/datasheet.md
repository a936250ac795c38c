# DIOTRA datasheet

DIOTRA regulates a 1.62 to 1.98 V input to a trimmed 1.2 V rail for loads of 0.1 to 10 mA from -40 to 85 C. It needs no output capacitor beyond the 200 pF of decoupling that the supplied core brings. A subthreshold MOS reference, a folded-cascode amplifier and a pfet_01v8 pass device form the regulator, and a 5-bit ladder in the feedback divider sets the output. On the tester, an on-chip comparator and binary search find the trim code, and a program walk blows it into six fuses. At every power-up a power-on detector reads the fuses, and the fused code reaches the ladder through gates alone, so the part starts trimmed with TCLK stopped. A retention mode holds the rail at 0.9 V with the same code for a core that keeps its state through sleep.

Unless a figure names another source, it comes from one `.ci/run` on a clean clone of commit 5ec68cb, which ran `signoff run` on `signoff/refcore.toml`, `signoff/loop.toml`, `signoff/fuse.toml`, `signoff/comparator.toml` and `signoff/diotra.toml`. In that run every analog block is Magic's extraction of its drawing (capacitance only), and the routes between blocks keep estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The reference level and current and the tree resistance in the Blocks table come from the `ref_temp` bench at tt and the `ladder_tree` bench at ss_cold, run with `signoff sim` on the extracted core when the core was drawn, and the crossing figures from one `make crossings` on the extracted core before the retention mode was added. The block currents come from `signoff sim signoff/diotra.toml iq_parts --corner tt,ss_cold,ff_hot` on the drawn blocks of commit 6797d24, before the detector, latches and comparator were drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V input |
| VSS | supply | ground |
| VOUT | output | 1.2 V rail, 0.1 to 10 mA |
| TREF | input | tester's 1.2 V reference, through the tester's own 1 kohm |
| TCLK | input | trim clock, 250 kHz, stopped low or high in operation |
| RST_N | input | reset of the logic, active low, asserted at once and released through two TCLK stages, tie high in the field |
| TRIM | input | starts a search on its rising edge |
| PGM | input | starts the program walk on its rising edge, tester only, low in the field |
| MRG | input | margin read, raises the fuse sense threshold, tester only, low in the field |
| CODE[4:0] | output | code applied to the ladder |
| DONE | output | high once a search has finished |
| RET | input | retention request, VIN level, from the always-on domain, low for the normal mode |

## Operating conditions

| Parameter | Value |
|---|---|
| Input voltage | 1.62 to 1.98 V |
| Load current | 0.1 to 10 mA, 0.01 to 1 mA in retention |
| Output capacitance | 200 pF of core decoupling, no other |
| Temperature | -40 to 85 C |
| Trim clock | 250 kHz while trimming, stopped otherwise |

## Electrical characteristics

| Parameter | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Output after the on-chip search | 1 mA, 27 C search at tt, corner temperature elsewhere | 1.182 to 1.218 V | 1.2013 V | 1.2007 V | 1.1990 V |
| Same, 10 mismatch samples a corner, comparator offset included | 1 mA | 1.182 to 1.218 V | 1.1946 to 1.2075 V over all 30 samples | | |
| Lowest output, -40 to 85 C | code found at 27 C, TREF moved by 0 and 9 mV each way | at least 1.164 V | 1.1929 V | 1.1873 V | 1.1926 V |
| Highest output, -40 to 85 C | same | at most 1.236 V | 1.2140 V | 1.2177 V | 1.2153 V |
| Drift of the trimmed output (stretch) | box method, nominal TREF | at most 100 ppm/C | 29.5 ppm/C | 34.5 ppm/C | 42.1 ppm/C |
| Undershoot | 0.1 to 10 mA in 1 us | at most 150 mV | 122.7 mV | 100.9 mV | 135.1 mV |
| Overshoot during the rising step | same | | 0 mV | 0 mV | 0 mV |
| Overshoot after the release | 10 to 0.1 mA in 1 us | | 130.3 mV | 117.6 mV | 135.4 mV |
| Phase margin | 0.1 and 10 mA | at least 45 deg | 92.4, 97.4 deg | 95.6, 97.9 deg | 88.8, 96.8 deg |
| Unity-gain frequency | 0.1 and 10 mA | | 0.36, 1.04 MHz | 0.33, 0.89 MHz | 0.41, 1.20 MHz |
| Supply rejection | 10 kHz, 10 mA | at least 34 dB | 36.2 dB | 34.8 dB | 37.7 dB |
| Quiescent current | no load, TCLK stopped | at most 60 uA at tt | 50.7 uA | | |
| Start-up, output within 2% | 10 mA, VIN ramp of 10 us | at most 20 us | 12.9 us | 16.5 us | 10.5 us |
| Reference within 1% after the ramp ends | 10 us ramp, 1 ms ramp | at most 10 us | 2.8 us, 0 us | 3.1 us, 0 us | 3.7 us, 0 us |
| Comparator offset (stretch) | sigma of 30 samples | at most 3 mV | 2.50 mV | | |
| Comparator offset without mismatch | common mode 1.2 V | -1.5 to 1.5 mV | -0.52 mV | -0.46 mV | -0.59 mV |
| Untrimmed output | reset code 10000, corner temperature | | 1.2181 V | 1.2304 V | 1.2153 V |

Releasing the 10 mA load is the largest excursion of the output in the normal mode, 135.4 mV at ff_hot. No row bounds it. In the last `make crossings`, made before the retention mode was added, every row held at the four crossings of the supply, temperature and passive ranges, except the quiescent current, which reaches 62.5 uA at ss, -40 C and 1.62 V with the resistors low. Its limit applies at tt only.

![Output over temperature at each corner](tempco.png)

![Load step of 0.1 to 10 mA and back](load_step.png)

![Loop gain at tt](loop.png)

## Power-up

The power-on detector `por` raises pok once VIN passes its rising trip point, which comes from device thresholds and not from the reference. pok starts one read pulse rd of about 1.2 us, during which the six sense latches compare each link with a poly reference of about 1.5 kohm. The latches hold their bits from the end of rd with no clock and no static current, and `por` then holds rdone high in a static latch until pok falls. While pok is low the logic is in reset and the program switches are held off. A brown-out below the falling trip point clears the latches, rdone and the logic, so the next rise reads the fuses again.

An unprogrammed part reads all zeros and applies the reset code 10000 with the half step. A part whose valid fuse reads 1 applies its fused code with the half step once rdone rises, for as long as no search has started since reset. CODE[4:0] always shows the code on the ladder.

![Power-up of a programmed part](power_up.png)

## Retention mode

Raise RET to enter retention and lower it to leave. RET is a VIN-level input and needs no clock. The logic passes it on as reti once the fuses have been read and while no search, armed search, program request or walk is running, through gates alone, and drops it at once when pok falls. A TRIM or PGM edge that arrives while RET is high is ignored, and a TRIM held high while RET falls starts no search, so run the search and the walk with RET low.

In retention the amplifier compares FB with VRET instead of VREF. VRET is the tap of the reference's scaling divider with nine of its fifteen units below it, so VOUT is 0.75 times its trimmed normal level at every code, and the code found at 1.2 V serves both modes. reti also switches off the bleed of the pass device, the fixed part of the amplifier's tail, the bias that holds the pass gate at VIN during power-up and the start-up detector, and drops the amplifier's small bias currents to a quarter. On entry the output falls from 1.2 to 0.9 V in about 3 us at 1 mA, and on exit it returns within about 1.5 us without overshoot.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Output in retention, -40 to 85 C | 0.01 and 1 mA, code found at 27 C | 0.873 to 0.927 V | 0.9012 to 0.9059 V | 0.9034 to 0.9081 V | 0.9008 to 0.9069 V |
| Quiescent current in retention | no load, TCLK stopped | at most 20 uA at tt | 18.41 uA | | |
| Phase margin | 0.01 and 1 mA | at least 45 deg | 84.9, 104.5 deg | 87.0, 104.6 deg | 82.1, 103.8 deg |
| Unity-gain frequency | 0.01 and 1 mA | | 51, 209 kHz | 41, 165 kHz | 64, 264 kHz |
| Exit, output within 2% of its normal DC value | 1 mA, from RET falling | at most 20 us | 1.42 us | 1.71 us | 1.14 us |
| Highest output above the normal DC value after exit | 1 mA | at most 36 mV | 0.003 mV | 0 mV | 0.001 mV |
| Lowest output on entry | 1 mA, and 10 uA | at least 0.85 V | 0.9012, 0.9037 V | 0.9073, 0.8993 V | 0.8992, 0.9009 V |
| Undershoot in retention | 0.01 to 1 mA in 1 us | at most 100 mV | 175.4 mV | 145.0 mV | 183.2 mV |

The undershoot in retention misses its limit at every corner. The pass gate must swing about 260 mV within a few hundred nanoseconds, and the 20 uA budget leaves no quiescent current for a charge source that could do it. A core that steps its load by more than a few hundred microamperes in retention must allow for the dip in this table.

![Entry and exit at 1 mA, and the load step in retention](retention.png)

The quiescent current of each analog block in both modes, with no load and the reset code, comes from operating points of the analog core with reti set on its pin (`signoff sim signoff/diotra.toml iq_parts --corner tt,ss_cold,ff_hot` on the circuit of 5ec68cb, run `iq-parts-5ec68cb`). The amplifier's figure includes the 1 uA of its bias diode, which flows into the reference's sink. `por` and the fuse latches add 0.24 uA at tt in both modes.

| Block | Normal, tt | Retention, tt | Retention, ss_cold | Retention, ff_hot |
|---|---|---|---|---|
| Reference `ref` | 4.37 uA | 4.37 uA | 3.19 uA | 5.85 uA |
| Amplifier `ea`, limiter included | 24.47 uA | 6.26 uA | 4.85 uA | 8.38 uA |
| Pass device, divider and bleed `pass` | 21.66 uA | 7.68 uA | 7.24 uA | 8.50 uA |
| Ladder and comparator, TCLK stopped | below 0.01 uA | below 0.01 uA | below 0.01 uA | 0.28 uA |
| Sum | 50.50 uA | 18.32 uA | 15.27 uA | 23.02 uA |

## Current limit

A short of VOUT is held by a limiter in `ea`. The sense finger's current, copied in `ea`, is compared with a threshold made of VREF across 1.8 Mohm of res_high_po, which is flat where the reference's PTAT bias would move by a fifth over temperature. The threshold is mirrored up by twenty low-Vt units of the threshold diode's own size, so the ratio is one of equal devices. Above the threshold the excess, mirrored about 50 times, pulls the pass gate up. The start-up detector is held off once the sense current shows about 3 mA, so it never fights the limit. The limiter draws 0.54 uA at tt in the normal mode and 0.40 uA in retention.

At the three corners, with nominal devices, the current through 1 ohm at the end of a 10 us short is 19.55 to 25.32 mA in the normal mode and 18.80 to 23.57 mA in retention, and the output returns to regulation when the short goes (the table below; in retention RET rises 16 us after VIN starts to rise and the short begins 14 us after RET rises). For the first tens of nanoseconds the 200 pF on VOUT discharges through the 1 ohm. In the normal mode the current is below 30 mA within 0.15 us of the short's start at each corner. In retention the limit acts at once at tt and ff_hot. At ss_cold it holds only for a part that enters retention just after power-up, and then acts only after some microseconds. A part that has run in the normal mode before it enters retention fails the short-circuit rows there. See the notes below the table.

The limiter leaves the rated range alone where it was run. At 12 mA and 1.62 V the output lies 0.047 to 0.048% below its value at 1 mA at the three corners with nominal devices. On the amplifier and pass device alone, with nominal devices, the output first falls 0.5% below its 1 mA value at 13.6 to 17.3 mA over -40 to 85 C at the three corners. With mismatch no run loads more than 10 mA. From 0.1 to 10 mA the output of the 10 samples at tt and at ff_hot falls by at most 2.09 mV (0.17%) at -40 and 85 C and 1.62 and 1.98 V (`load_range`). No sample was run at ss_cold.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Short-circuit current | 1 ohm to VSS, end of a 10 us short, normal mode and retention | 15 to 30 mA | 21.37, 18.80 mA | 19.55, 23.57 mA | 25.32, 21.68 mA |
| Swing of the current | last 2 us of the short, normal mode and retention | at most 1 mA | 0.0003, 0.015 mA | 0.0001, 0.879 mA | 0.0006, 0.0004 mA |
| Return within 2% after the short | 1 mA, normal mode and retention | at most 20 us | 2.17, 3.94 us | 2.58, 6.07 us | 1.82, 2.78 us |
| Output at 12 mA below its value at 1 mA | 1.62 V, normal mode | at most 0.5% | 0.047% | 0.048% | 0.048% |
| Output from 0.1 to 10 mA, 10 mismatch samples | -40 and 85 C, 1.62 and 1.98 V, each sample's code found at 27 C | 1.164 to 1.236 V | 1.1984 to 1.2099 V | | 1.1976 to 1.2103 V |
| Short-circuit current of the amplifier and pass device alone | VREF, VRET and the 1 uA bias from sources, normal mode | 15 to 30 mA | 21.0 mA | 19.9 mA | 23.9 mA |
| Knee of the amplifier and pass device alone | output 0.5% below its 1 mA value, 1.62 V, -40 to 85 C | | 14.9 to 15.3 mA | 13.6 to 14.1 mA | 16.8 to 17.3 mA |

The first value of each cell is the normal mode and the second retention. The short-circuit current of the amplifier and pass device alone comes from the `current_limit` bench of `signoff/loop.toml`, and their knee from the `limit_knee` bench run on the same extracted blocks at each corner (`signoff sim signoff/diotra.toml limit_knee --corner tt,ss_cold,ff_hot`, run `limit-knee-drawn` on the circuit of 5ec68cb), where the short-circuit current at 1.62 and 1.98 V spans 21.2 to 23.0, 18.9 to 20.9 and 24.9 to 26.9 mA over -40 to 85 C. The limit moves by 12 to 21% between the modes. In retention the sense cascode's gate is left near VOUT with the bleed off, so after a short the sense finger is starved until that gate falls. At tt and ff_hot the current in retention is below 30 mA within 0.1 us, both for the rows' short 14 us after RET rises and for one 400 us after it, and ends at the same 18.80 and 21.68 mA (run `sc_stay2`). At ss_cold in the rows' case the current stays above 100 mA for 0.58 us and above 30 mA for 0.98 us, comes back to 29.0 mA 3 us into the short and is still falling by 0.88 mA over the last 2 us of the 10 us short (the waveform of `short_circuit` in run `whole2`, a `signoff sim` of the same circuit that printed the clean-clone run's figures). Within the same sequence, a longer stay makes the limit at ss_cold act later and fail the swing row: with the short 100 and 400 us after RET rises, the current stays above 100 mA for 0.73 and 1.12 us and above 30 mA for 4.0 and 5.0 us, ends at 23.87 and 24.22 mA, and swings by 1.04 and 1.27 mA over the last 2 us, against at most 1 mA (run `sc_stay`, whose 14 us case gave the rows' 23.57 and 0.88 mA again). A part that has settled in the normal mode before it enters retention fails the swing row at ss_cold even for a short 14 us after RET rises. From the settled retention state, as after a long stay, the limit acts only near the end of a 10 us short, which fails the current row too. No committed bench starts from a part settled in either mode, and no figure is given here for these two cases. Runs `sc_stay` and `sc_stay2` are `signoff sim signoff/diotra.toml short_circuit --at retention=1` on the circuit of 82d9229, whose analog blocks and drawings are those of 5ec68cb, in a scratch copy whose `short_circuit` deck takes the time from RET to the short as a parameter.

Outside the three corners the limit fails in retention with slow transistors and low-sheet passives at -40 C and 1.62 V: the current is still 103.2 mA when the 10 us short ends, and was never below 100 mA during it, against 28.0 mA in the normal mode (`short_circuit` at the `make crossings` corner `ss_cold_passive_low`, run `sc_cross` on the circuit of 82d9229). With fast transistors and typical passives at -40 C and 1.62 V (`ff_cold_passive_typical`, same run) the current ends at 21.5 mA in the normal mode and 19.7 mA in retention. The short was not run at the other four crossings nor with mismatch. On the schematics instead of the extraction, the ss_cold case in retention ends at 32.4 mA, still falling, above the 30 mA limit. `signoff/pending` keeps the short in retention open.

## Trimming on the tester

The logic is reset while pok is low at power-up, and while RST_N is low. It starts with code 10000 and the half step applied on an unprogrammed part, which gives the untrimmed output, and with the fused code on a programmed one. It leaves reset on the second falling edge of TCLK after pok and RST_N are both high. Run TCLK at 250 kHz, connect the 1.2 V reference to TREF through 1 kohm, switch on the load, and keep TRIM low until the third falling edge of TCLK after that. A TRIM that is high before then is taken as held through reset, and no search starts until it has been low.

Raise TRIM. The logic registers TRIM once on each falling edge of TCLK, and the search starts on the falling edge after the first one that finds TRIM high. A TRIM edge close to a falling edge therefore starts the search at most one clock later. At each rising edge of TCLK the comparator decides whether VOUT is above TREF, and the logic moves the code at the following falling edge, so each code has 2 us to settle. While searching, the ladder tap is 2 x code, half a step above its final place. The search keeps the largest code whose trial output is still at or above TREF, and when DONE rises the tap moves to 2 x code + 1. The output then lands within half a step of TREF, plus the comparator offset. DONE rises on the sixth falling edge after the one that first registers TRIM high, 24 us later at 250 kHz. Read CODE[4:0] once DONE is high, and stop TCLK to save the comparator's switching current. TRIM is otherwise ignored, so it may stay high after the search.

Raising the code lowers VOUT by 0.62 to 0.81% of the output a step over the three corners, the most from code 0 to 1 and the least from code 30 to 31: 0.63 to 0.79% at tt, 0.65 to 0.81% at ss_cold and 0.62 to 0.77% at ff_hot. The model's `step_pct`, 0.893, 0.930 and 0.862% at the three corners, is the largest step, from code 0 to code 1, taken over 1.2 V. Code 0 lies 12.3 to 13.0% above the untrimmed output and code 31 lies 9.3 to 9.7% below it. These figures are the model's output at 27 C and each code, from the divider ratios that the `model` bench measured on the transistors in the clean-clone run on 5ec68cb.

![Trim search at tt](trim.png)

## Programming the fuses

Program the code found by the search before the part leaves the tester:

1. Hold VIN at 1.98 V. The program current through an intact link, its two contacted heads and its program switch is 7.91 mA at tt, 7.29 mA at ss_cold and 8.29 mA at ff_hot, below the 10 mA that the programming budget asks for (see below).
2. Run a search as above and wait for DONE.
3. Raise PGM. It is registered on the falling edge of TCLK like TRIM and acts only on a rising edge seen after reset with DONE high. PGM that is high before DONE, or held high through reset, does nothing until it falls and rises again.
4. The walk arms on the next falling edge, then takes one TCLK period a fuse: bits 0 to 4 of the code, each blown only where the code has a 1, then the valid bit. The last program line falls eight falling edges after the one that first registers PGM high, 32 us at 250 kHz. A TRIM edge during the walk is ignored, and pok or RST_N falling ends the walk at once. Because the valid bit is blown last, a walk cut short leaves a part that reads as unprogrammed.
5. Power-cycle the part with TCLK stopped and check that CODE[4:0] shows the code.
6. Power-cycle it again with MRG high and reject the part if CODE[4:0] differs. MRG raises the sense reference to about 3.2 kohm, so a link that blew only to about 2 kohm, which could read 0 at another temperature, shows up on the tester.

The program path is the link's 0.5 x 1.35 um neck, a contacted head at each end and the program switch, a 50/0.15 um nfet of 10 fingers. Each head holds 60 poly contacts, but the current leaves the narrow neck and crowds into the contacts nearest it, so each head takes 45 ohm, solved from the drawn poly and contacts by `layout/fuse_links.py`. Extraction is capacitance only, so the `efuse` bench puts the solved heads in series with the link.

| Parameter | Condition | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Program current | VIN 1.98 V, PG high, intact link | at least 10 mA | 7.91 mA | 7.29 mA | 8.29 mA |
| Program switch resistance | same | at most 25 ohm | 15.4 ohm | 13.5 ohm | 20.2 ohm |
| Head resistance, solved from the drawing | typical poly sheet | | 45.0 ohm | 45.0 ohm | 45.0 ohm |
| Contacts a head | | at least 16 | 60 | 60 | 60 |

The program current is an open item. The neck and its two heads alone take more than 198 ohm at ss_cold, so no program switch reaches 10 mA there at 1.98 V. The design notes record the attempts.

| Link | Normal read | Margin read |
|---|---|---|
| Intact (about 146 ohm at tt) and three times it | 0 | 0 |
| 2 kohm | | 0 |
| 5 kohm, the low end of the blown range, and open | 1 | 1 |


## Model and trim yield

The Python model in `model/` predicts the output from block simulations at the same corner as VOUT(T, code) = VREF(T) x (1 + e_loop(T)) / ratio(tap(code), T). The `model` bench fits each term to its own block run, takes the mismatch sigmas of the reference, the divider, the amplifier and the comparator from 30 seeded samples of each, and evaluates the curve at the code that the transistor search found.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gap to the transistors, -40 to 85 C (limit 0.5%) | 0.0007% | 0.0007% | 0.0009% |
| Code found by the modelled search, against the transistors' | 18, 18 | 19, 19 | 17, 17 |
| Untrimmed spread, 3 sigma (stretch, 5%) | 3.71% | 3.73% | 3.70% |
| Reference mismatch, sigma | 0.88% | 0.87% | 0.88% |
| Amplifier offset, sigma | 4.94 mV | 4.98 mV | 4.93 mV |
| Comparator offset, mean and sigma (offset-only deck) | -0.55, 3.37 mV | -0.51, 3.59 mV | -0.63, 3.15 mV |
| Output noise, 10 Hz to 10 MHz | 298 uV rms | 288 uV rms | 309 uV rms |

The model's comparator samples use seeds of their own, so its offset sigma is a second estimate beside the 2.50 mV of the `comparator` bench's 30 samples at tt. On the schematic comparator the two gave 2.74 and 2.46 mV, and on the drawn one they give 3.37 and 2.50 mV. The 30 samples of each leave about 13% of uncertainty in either figure, and the gap between them on the drawn comparator was not looked into further. The output noise is an estimate from a `.noise` run of the closed loop at 1 mA, because ngspice has no periodic noise analysis for the clocked comparator. It is small against the comparator offset, so it moves the code only for parts whose trial sits within about 1 mV of TREF.

`make yield` trims 100,000 modelled parts at each corner with the same search, drawing each block's mismatch and the noise at every decision. Every part lands within 1.5% of 1.2 V at 27 C and within 3% from -40 to 85 C at all three corners. The worst parts reach 1.22% at 27 C and 1.57% over temperature, at ss_cold. The trim yield record names the run that made it.

![Trimmed output error at 27 C over 100,000 modelled parts a corner](yield.png)

## Blocks

| Block | File | Notes |
|---|---|---|
| Reference | `cells/ref.spice`, `layout/ref.py` | Beta multiplier and subthreshold stack, scaled by a 3 : 12 divider to about 0.61 V, 4.4 uA at tt. VRET is the divider's tap at 0.75 VREF. Sinks a 1 uA PTAT bias for the amplifier. Drawn and extracted. |
| Error amplifier | `cells/ea.spice`, `layout/ea.py` | Folded cascode with a low-Vt PMOS pair of 20/1 um, 12 pF Miller capacitor, tail of 1 uA plus 10% of the pass current clamped at 29 uA. A start-up pull-down acts only while VOUT is below about one nfet threshold and the pass current below about 3 mA, and a capacitively coupled fast pull-down carries the first 100 ns of a load step. The current limiter compares a copy of the sense current with VREF across 1.8 Mohm, buffered and mirrored up twentyfold by equal units, and pulls the gate up above the threshold. reti switches the reference node of the pair and the detector from VREF to VRET and cuts the fixed bias, down to a 0.1 uA floor. Drawn and extracted. |
| Pass device | `cells/pass.spice`, `layout/pass.py` | pfet_01v8 of 160 fingers of 10/0.2 um, one more finger as the 1 : 160 sense copy with a low-Vt cascode that holds its drain at the pass drain, 53 kohm divider legs from vsns, 8 pF across the top leg and a 53 kohm bleed below the cascode's replica that an nfet switches off in retention. Drawn and extracted. |
| Ladder | `cells/ladder.spice`, `layout/ladder.py` | 64 res_high_po half steps of 210 ohm and a 6-level nfet tree, 10.0 kohm at ss_cold. Drawn and extracted. |
| Comparator | `cells/comparator.spice`, `layout/comparator.py` | StrongARM with an SR latch and 20 pF of MIM on TREF. Drawn mirror-symmetric about its axis, the input and latch pairs in common centroid, the nets of each pair two tracks apart. A decision takes 11.9 ns at tt and 27.7 ns at ss_cold on the extraction. Drawn and extracted. |
| Power-on detector | `cells/por.spice` | A 290 um nfet stack against one long pfet, both gated by VIN, trips near 1.26 V at tt with about 80 mV of hysteresis. A 750 kohm and 2 pF timer sets the 1.2 us read pulse and then holds itself as the static rdone latch. The detect inverter's pull-up is a low-Vt 0.5/1 um pfet, so a brown-out to 0.9 V clears rdone within 2.3 us at ss_cold. 0.24 uA at tt. Drawn and extracted. |
| Fuse sense latches | `cells/efuse.spice` | Per bit, a link leg and a 1.5 kohm reference leg of res_generic_po, each with a 10 kohm load, on only while rd is high, and a CMOS latch fed from the two taps. MRG adds 1.7 kohm to the reference. A 50/0.15 um program nfet per link, gated by PG and pok. Six identical slices, each latch mirror-symmetric about its centre line. Drawn and extracted. |
| Fuse links | `cells/fuse_links.spice`, `layout/fuse_links.py` | Six res_generic_po links of 0.5/1.35 um, about 146 ohm at tt, in a row at the block's edge. Each head holds 60 contacts, and no shape other than the link's own poly lies within 1 um of a neck. Drawn and extracted. |
| Logic | `rtl/diotra_ctl.sv`, `rtl/trim_sar.sv`, `flow/` | 5-bit binary search on the falling edge of TCLK with one registered copy each of TRIM, PGM and RET, the code select, the program walk, the retention gate and a single two-stage reset synchroniser. Hardened on sky130hd with the stock OpenROAD flow. |

The routed logic takes 1,808 um2 of design area at 29% utilisation on its 90 x 90 um die. At the slow and fast corners with a 5% derate its worst setup slack is 496.5 ns and its worst hold slack 0.11 ns, with no routing, DRC or antenna violation (`flow` bench).

## Area

Every analog block is drawn, and its area is the one that the LVS check of its configuration reports. The logic's area is the die of its routed layout. The leaves are not yet placed in a macro, so the total is their sum, without the routes between them.

| Block | Size | Area |
|---|---|---|
| `ref` | 133.6 x 160.9 um | 21,487 um2 |
| `ladder` | 406.8 x 46.3 um | 18,844 um2 |
| `ea` | 110.7 x 166.5 um | 18,428 um2 |
| `pass` | 80.0 x 138.8 um | 11,104 um2 |
| `comparator` | 103.1 x 168.3 um | 17,357 um2 |
| `por` | 73.1 x 157.4 um | 11,499 um2 |
| `efuse` | 120.1 x 147.0 um | 17,658 um2 |
| `fuse_links` | 32.6 x 9.8 um | 321 um2 |
| `diotra_ctl` | 90 x 90 um die | 8,100 um2 |
| Total | | 124,798 um2 (0.125 mm2) |

The plot below stacks the reference and the ladder in the top cell `refcore` (406.8 x 212.2 um). That arrangement only serves the plot and is no floorplan. The 150 um strips of the scaling divider set the height of `ref`, and those of the threshold resistor, with the threshold mirror above them, the height of `ea`.

![Layout of the reference core: the ladder with its tap tree below, the reference above](refcore.png)

In `ea` the transistors sit in eight guard rings of at most two rows, the input pair in common centroid in its own well on `tail`, with the Miller and fast pull-down MIM units above. The limiter's threshold mirror, twenty units and its diode of one size in one ring, sits above the threshold resistor's top channel. In `pass` the 160 fingers fill five rows in one VIN well, with the sense finger on its own diffusion at the end of the middle row, the cascodes beside it and the feed-forward MIM units above the divider strips.

![Layout of the amplifier](ea.png)

![Layout of the pass device](pass.png)

The comparator's two halves are mirror images about its vertical axis, with the input pair, the latch nfets and the latch pfets each in common centroid on a row of its own, and the eight 2.5 pF TREF units below them. The 20 pF bank takes more than half of the cell.

![Layout of the comparator](comparator.png)

In `por` the 15 stack devices form one column with the hysteresis switch beside it, the logic sits in two rings beside the stack, and the 150 um timer strips set the height, with the MIM units over the logic.

![Layout of the power-on detector](por.png)

In `efuse` the six bit slices stand side by side, each with its 92 um load strips and reference strips above its latch, and the shared buffers and the release delay at the left. The program switches sit at the bottom edge, next to the link ports.

![Layout of the fuse sense latches](efuse.png)

The six links of `fuse_links` stand in a row, each neck between two heads of 60 contacts, with the common VIN bus above.

![Layout of the fuse links](fuse_links.png)
