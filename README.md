# DIOTRA

DIOTRA is a capacitor-less low-dropout regulator for the SKY130 process. It turns a 1.62 to 1.98 V input into a 1.2 V rail for a microcontroller core that draws 0.1 to 10 mA, from -40 to 85 C, with only the core's own 200 pF of decoupling on the output. A subthreshold MOS reference sets 0.6 V, a folded-cascode amplifier with a low-Vt PMOS pair drives a pfet_01v8 pass device, and a 5-bit ladder in the feedback divider trims the output. On the tester, a StrongARM comparator and a 5-bit binary search find the trim code against a 1.2 V reference, and a program walk blows the code into six fuses. At every power-up a power-on detector reads the fuses and the logic applies the fused code through gates alone, so a part in the field starts trimmed with its trim clock stopped. A retention mode, asked for on the RET pin, holds the core at 0.9 V with the same code and less than a third of the quiescent current. A current limit holds a short of the output to 18.8 to 25.3 mA at the end of a 10 us short at the three corners in the normal mode, and in retention at tt and ff_hot. In retention at ss_cold it holds only for a part that enters retention just after power-up, and then acts only after some microseconds. A part that has run in the normal mode first fails the short-circuit rows there, and after a long stay in retention the limit acts only near the end of a 10 us short. It also fails in retention with slow transistors and low-sheet passives at -40 C and 1.62 V, as the datasheet says.

```
 VIN ──┬──────────────┬───────────────────────┐
       │              │                       │
   ┌───┴────┐ VREF ┌──┴───────────┐  GATE  ┌──┴──────────────┐
   │  ref   ├─────►│ ea           ├───────►│ pass            ├──┬─► VOUT
   │+start  ├─────►│ folded casc. │◄─ Cc ──┤ pfet_01v8       │  │   200 pF + load
   └────────┘ IBN  │ adaptive bias│◄─ISNS──┤ divider, bleed  │  │
                   └──────▲───────┘        └──┬───────────┬──┘  │
                          │ FB             DTOP          DBOT   │
                   ┌──────┴───────────────────┴───────────┴──┐  │
                   │ ladder: 64 half steps, binary nfet tree │  │
                   └──────▲──────────────────────────────────┘  │
                          │ CODE[4:0], HALF                      │
 TREF ─ 1 kohm ─►┌────────┴──┐  DEC  ┌────────────┐             │
 TCLK ──────────►│ comparator│──────►│ diotra_ctl │──► CODE[4:0], DONE
 VOUT ──────────►│ StrongARM │       │ (SV)       │◄── RST_N, TRIM, PGM
                 └───────────┘       │            │
   ┌────────┐ POK, RDONE             │            │
   │  por   ├───────────────────────►│            │
   │        ├─RD─►┌─────────┐ FUSE   │            │
   └────────┘     │ efuse   ├───────►│            │
          MRG ───►│ 6 links │◄───────┤            │
                  └─────────┘  PG    └────────────┘
```

The reference is the sum of the gate-source voltage of one subthreshold nfet_01v8, which falls with temperature, and the difference of gate-source voltages of two subthreshold devices of unequal W/L, which rises with it. The sum is set where its drift is zero and scaled to about 0.6 V by a 3 : 12 divider. The reference and the trim ladder form the drawn reference core, `refcore`, the amplifier and the pass device the drawn loop, and the detector, sense latches, links and comparator the drawn fuse path and comparator. klayout.db scripts draw all eight from plain shapes, and every whole-circuit figure below simulates them as Magic extracts them.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 5ec68cb, which ran `signoff run` on `signoff/refcore.toml`, `signoff/loop.toml`, `signoff/fuse.toml`, `signoff/comparator.toml` and `signoff/diotra.toml` side by side and took 35.7 minutes on 8 cores. The commits after it changed documents and `signoff/pending`, and drew the amplifier's two stacks of blocks through one function, which left `ea`'s GDS equal to the one drawn before under KLayout's layout diff. A second `.ci/run` on a clean clone of 32a0c98, which holds all of those commits, gave the same verdicts, and the same figures to the printed digit in the short-circuit, droop and load rows and the two open rows. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). In every whole-circuit row all eight analog blocks are Magic's extraction of their drawing, with capacitance only. The routes between blocks keep estimated wire loads until the macro is assembled. The Netlist column says which blocks each figure simulates. Every retention row enters the mode through the RET pin of a part fused with code 18, with TCLK stopped.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Output at 1 mA after the on-chip search | 1.182 to 1.218 V | 1.2013 V | 1.2007 V | 1.1990 V | every block extracted | met |
| Same, 10 mismatch samples at each corner (comparator offset included) | 1.182 to 1.218 V | 1.1946 to 1.2075 V over all 30 samples | | | every block extracted | met |
| Lowest output, -40 to 85 C, code found at 27 C, TREF moved by 0 and 9 mV each way | at least 1.164 V | 1.1929 V | 1.1873 V | 1.1926 V | every block extracted | met |
| Highest output, same | at most 1.236 V | 1.2140 V | 1.2177 V | 1.2153 V | every block extracted | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 122.7 mV | 100.9 mV | 135.1 mV | every block extracted | met |
| Overshoot during the rising step, and after the release | | 0, 130.3 mV | 0, 117.6 mV | 0, 135.4 mV | every block extracted | |
| Phase margin at 0.1 and 10 mA | at least 45 deg | 92.4, 97.4 deg | 95.6, 97.9 deg | 88.8, 96.8 deg | every block extracted | met |
| Unity-gain frequency at 0.1 and 10 mA | | 0.36, 1.04 MHz | 0.33, 0.89 MHz | 0.41, 1.20 MHz | every block extracted | |
| Supply rejection at 10 kHz and 10 mA | at least 34 dB | 36.2 dB | 34.8 dB | 37.7 dB | every block extracted | met |
| Reference rejection at 10 kHz | | 53.7 dB | 53.7 dB | 54.6 dB | every block extracted | |
| Quiescent current, no load, clock stopped, unprogrammed part after its power-up read | at most 60 uA | 50.7 uA | | | every block extracted | met |
| Start-up with 10 mA, output within 2%, unprogrammed part | at most 20 us | 12.90 us | 16.47 us | 10.55 us | every block extracted | met |
| Start-up with 10 mA of a part fused with code 25, CODE showing 25 at the end | at most 20 us | 12.85 us | 16.40 us | 10.48 us | every block extracted | met |
| Fuse read errors, two patterns, 10 us and 100 us ramps, brown-out, PG high through the ramp, margin read | 0 | 0, and 0 in 10 mismatch samples | 0 | 0 | every block extracted | met |
| Rising and falling trip point of pok, 1 ms ramps | rising 1.0 to 1.5 V, hysteresis at least 50 mV | 1.270, 1.190 V | 1.413, 1.325 V | 1.128, 1.050 V | extracted `por` | met |
| Width of rd, pok to the end of rd, 10 us ramp | 0.5 to 2 us, at most 2 us | 1.11, 1.11 us | 1.17, 1.18 us | 1.03, 1.03 us | extracted `por` | met |
| Largest link current during the read, supply current of `por` and the latches after it | at most 0.5 mA, at most 1.1 uA at tt | 0.166 mA, 0.24 uA | 0.161 mA, 0.20 uA | 0.170 mA, 1.01 uA | extracted `por`, `efuse`, `fuse_links` | met |
| Reference within 1% after a 10 us ramp ends | at most 10 us | 2.8 us | 3.1 us | 3.7 us | every block extracted | met |
| Reference within 1% after a 1 ms ramp ends | at most 10 us | 0 us | 0 us | 0 us | every block extracted | met (settled before the ramp ends) |
| Drawn reference alone within 1% after a 10 us ramp ends | at most 10 us | 0.28 us | 2.06 us | 0.18 us | extracted `ref` | met |
| DRC (KLayout and Magic) and LVS of `ref` and `ladder` | no error, match | | | | layout | met |
| Drawn read path alone, fuse read errors of the same cases | 0 | 0 | 0 | 0 | extracted `por`, `efuse`, `fuse_links` | met |
| DRC (KLayout and Magic) and LVS of `por`, `efuse` and `fuse_links` | no error, match | | | | layout | met |
| Drawn comparator alone, offset without mismatch at a common mode of 1.2 V | -1.5 to 1.5 mV | -0.520 mV | -0.461 mV | -0.593 mV | extracted comparator | met |
| DRC (KLayout and Magic) and LVS of `comparator` | no error, match | | | | layout | met |
| Program current through an intact link, its two heads and its program switch, VIN at 1.98 V (project row) | at least 10 mA | 7.91 mA | 7.29 mA | 8.29 mA | every block extracted, heads solved from the drawing | missed, open in `signoff/pending` |
| Drawn amplifier and pass device alone, current through 1 ohm 10 us after the short | 15 to 30 mA | 21.0 mA | 19.9 mA | 23.9 mA | extracted `ea` and `pass` | met |
| DRC (KLayout and Magic) and LVS of `ea` and `pass` | no error, match | | | | layout | met |
| Current through 1 ohm at the end of a 10 us short, normal mode then retention (project rows) | 15 to 30 mA | 21.37, 18.80 mA | 19.55, 23.57 mA | 25.32, 21.68 mA | every block extracted | met |
| Swing of that current over the last 2 us of the short, normal mode then retention | at most 1 mA | 0.0003, 0.015 mA | 0.0001, 0.879 mA | 0.0006, 0.0004 mA | every block extracted | met |
| Return within 2% of the DC value after the short, normal mode then retention | at most 20 us | 2.17, 3.94 us | 2.58, 6.07 us | 1.82, 2.78 us | every block extracted | met |
| Output at 12 mA below its value at 1 mA, 1.62 V | at most 0.5% | 0.047% | 0.048% | 0.048% | every block extracted | met |
| Lowest output from 0.1 to 10 mA at -40 and 85 C and 1.62 and 1.98 V, 10 mismatch samples each holding the code the search rule finds for it at 27 C (project row) | at least 1.164 V | 1.1984 V | | 1.1976 V | every block extracted | met |
| Highest output, same (project row) | at most 1.236 V | 1.2099 V | | 1.2103 V | every block extracted | met |
| Retention output, -40 to 85 C, 0.01 and 1 mA, code found at 27 C | 0.873 to 0.927 V | 0.9012 to 0.9059 V | 0.9034 to 0.9081 V | 0.9008 to 0.9069 V | every block extracted | met |
| Quiescent current in retention, no load | at most 20 uA | 18.41 uA | | | every block extracted | met |
| Phase margin in retention at 0.01 and 1 mA | at least 45 deg | 84.9, 104.5 deg | 87.0, 104.6 deg | 82.1, 103.8 deg | every block extracted | met |
| Unity-gain frequency in retention at 0.01 and 1 mA | | 51, 209 kHz | 41, 165 kHz | 64, 264 kHz | every block extracted | |
| Exit at 1 mA, output within 2% of its normal DC value after RET falls | at most 20 us | 1.42 us | 1.71 us | 1.14 us | every block extracted | met |
| Highest output above its normal DC value after RET falls | at most 36 mV | 0.003 mV | 0 mV | 0.001 mV | every block extracted | met |
| Lowest output on entry, at 1 mA and at 10 uA (project rows) | at least 0.85 V | 0.9012, 0.9037 V | 0.9073, 0.8993 V | 0.8992, 0.9009 V | every block extracted | met |
| Undershoot in retention, 0.01 to 1 mA in 1 us | at most 100 mV | 175.4 mV | 145.0 mV | 183.2 mV | every block extracted | missed, open in `signoff/pending` |
| Model against the transistors, largest gap from -40 to 85 C | at most 0.5% | 0.0007% | 0.0007% | 0.0009% | model, and every block extracted | met |
| Modelled search finds the transistors' code | | 1 (code 18) | 1 (code 19) | 1 (code 17) | model, and every block extracted | |
| Untrimmed spread under mismatch, 3 sigma (stretch) | at most 5% | 3.71% | | | model | met |
| Drift of the trimmed output, box method (stretch) | at most 100 ppm/C | 29.5 ppm/C | | | every block extracted | met |
| Comparator offset, sigma of 30 samples (stretch) | at most 3 mV | 2.50 mV | | | extracted comparator | met |
| Trim logic testbench failures and unknown outputs | 0 | 0 and 0 | | | RTL | met |
| Routed logic, worst setup and hold slack at slow and fast corners, 5% derate | at least 0 | 496.5 ns, 0.11 ns | | | routed sky130hd layout | met |
| Routed logic, routing, DRC and antenna violations | 0 | 0 | | | routed sky130hd layout | met |

The untrimmed output at code 10000 is 1.218 V at tt, 1.230 V at ss_cold (-40 C) and 1.215 V at ff_hot (85 C), so the ladder's reach, 12.3 to 13.0% above the untrimmed output at code 0 and 9.3 to 9.7% below it at code 31 (the model of the same run), leaves most of its range in hand. The retention output follows the normal one by the ratio 0.75 of the reference's own divider, so the code found at 1.2 V serves both modes without a second search. The undershoot of the retention load step misses its 100 mV at every corner. Six attempts to meet it are recorded in `doc/design-notes.md`, and the row stays open in `signoff/pending` with its figure. The program current misses its 10 mA at every corner too. Each head of a drawn link holds 60 contacts, but solved as a sheet from the drawn poly and cuts it takes 45 ohm, because the current leaves the 0.5 um neck and crowds into the contacts nearest it. Three attempts are recorded in `doc/design-notes.md`, the best of which reached 9.39 mA at tt by breaking the keep-out around the neck, and the row stays open in `signoff/pending`.

The two load rows hold the output of each of the 10 mismatch samples at tt and at ff_hot over the whole rated load at the four ends of the supply and temperature ranges, each sample with the code that the search finds for it. No sample runs at ss_cold. On the extracted amplifier and pass device alone, with nominal devices, the current limiter pulls the output 0.5% below its 1 mA value only at 13.6 to 17.3 mA from -40 to 85 C at the three corners (`limit_knee`, run `limit-knee-drawn` on the circuit of 5ec68cb), above the rated 10 mA.

Nine planted faults are caught: two each in `signoff/refcore.toml` and `signoff/loop.toml`, one in `signoff/comparator.toml` and four in `signoff/diotra.toml`. `ref_startup` (the start-up injectors' gates on VSS, in the schematic and the drawing alike) fails the drawn core's start-up with 1020 us at every corner, and `ladder_tap` (one leaf switch drawn to the neighbouring tap) fails LVS. `comparator_stub` (a 30 um met2 stub left on one latch output, in the drawing alone) passes LVS and moves the drawn comparator's offset to 6.20, 4.89 and 7.04 mV. `logic_half` (HALF left low after DONE) fails the logic testbench, `fuse_sense_ref` (the sense reference at the intact link's size, in the schematic and the drawing alike) fails the fuse read, and `ret_tap` (VRET taken one unit higher, in the schematic and the drawing alike) fails the highest retention output with 1.006 to 1.009 V against 0.927 V. `pass_sense_fingers` (the sense copy as two fingers, in the schematic and the drawing alike) halves the drawn loop's current limit to 9.9 to 12.2 mA, and `ea_pair_well` (one finger of the input pair drawn in the VIN well) fails LVS. `ea_pair_size` (the amplifier's input pair at the minimum size, in the schematic and the drawing alike) raises the model's untrimmed spread above its 5% goal. signoff refuses a fault aimed at a `[[goal]]`, so this fault's entry gives a command instead: signoff plants the patch in its own copy and runs `tests/check_spread.sh` there, which must pass on the clean copy and fail on the planted one. `make yield` trimmed 100,000 modelled parts at each corner, and all of them landed within 1.5% at 27 C and within 3% from -40 to 85 C (`doc/yield.md`, a run made before the retention mode was added). `make tempco-mismatch`, outside CI, kept the output between 1.1857 and 1.2201 V from -40 to 85 C over 10 mismatch samples at each corner, in a run made before the load-step repair. `doc/design-notes.md` records the design failures met.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Magic, netgen and KLayout, Yosys, OpenROAD and its flow scripts under `FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and the klayout module (pytest for the tests; matplotlib draws the plots and the yield test writes one), and the `signoff` command. `.ci/run` installs the Python packages that CI uses and checks for the rest.

Run the whole circuit, with the trim logic searching at 1 mA against a 1.2 V tester reference through 1 kohm:

    make trim CORNER=ff

Run the tests and the sign-off, as CI does:

    make test

`make sim CORNER=ss TEMP=-40` runs every bench at one corner (tt, ss for ss_cold, ff for ff_hot), including the block benches that no row names (`ladder_tree`, `ref_temp`, `ref_cell_start`, `comparator_sar`, `por`, `iq_parts`, `limit_knee`, and `current_limit`, whose row `signoff/loop.toml` holds). `make crossings` runs the shortest benches at six crossings of the supply, temperature and passive ranges beyond the sign-off corners, and `doc/design-notes.md` records its results. `make sim` takes every analog block from its drawing, except for `ref_cell_start`, which probes device currents and so runs on the schematic. It also runs the read cases of the block bench `efuse`, which its row leaves out.

Draw the analog leaves and check them:

    make layout
    make extract

`make layout` writes one GDS a leaf to `build/layout/` (`ref`, `ladder`, `ea`, `pass`, `comparator`, `por`, `efuse` and `fuse_links`), the top cell `refcore.gds` that stacks the first two for the plot, and `fuse_links_heads.spice`, the worst head resistance of the drawn links, solved from their poly and contacts, which the `efuse` bench adds to the program path. `make extract` runs the LVS match and writes the extracted netlists to `build/extracted/`. `make layout-plot` draws one PNG a leaf in `doc/`, and `doc/refcore.png` for the core. `make tempco-mismatch` runs the temperature bench with 10 mismatch samples at each corner on the extracted core, which takes about 70 CPU-minutes, and `doc/design-notes.md` records its result. `make yield` runs the `model` bench at the three corners and trims 100,000 modelled parts at each, which takes about 10 CPU-minutes. It writes the trim yield record `doc/yield.md` and its histogram `doc/yield.png`.

Enter retention by raising RET, a VIN-level input from the always-on domain, and leave it by lowering RET. The logic passes RET to the amplifier and the pass device only once the fuses have been read and while no search or program walk runs, through gates alone, so TCLK may stay stopped. A TRIM or PGM edge that arrives while RET is high is ignored. In retention the amplifier compares FB with VRET, 0.75 VREF from the reference's own divider, so VOUT falls to 0.75 times its trimmed level, and the bleed and most of the amplifier's bias are switched off. The datasheet gives the sequence and the currents of each block in both modes, which `make sim` prints from the block bench `iq_parts`.

The limiter in the amplifier compares a copy of the sense finger's current with a threshold made of VREF across 1.8 Mohm, mirrored up by twenty equal units, and lifts the pass gate above it. At the three corners a 10 us short through 1 ohm ends at 19.55 to 25.32 mA in the normal mode and 18.80 to 23.57 mA in retention, and the output returns to regulation when the short is removed. In the normal mode the current is below 30 mA within 0.15 us. In retention the limit acts at once at tt and ff_hot, but at ss_cold it holds only for a part that enters retention just after power-up, as the rows' case does with RET 16 us after VIN starts to rise, and even then acts only after some microseconds. A longer stay in that same sequence slows it further: with the short 400 us after RET rises, the current stays above 30 mA for 5.0 us and swings by 1.27 mA over its last 2 us, against the row's 1 mA. A part that has settled in the normal mode before it enters retention fails the swing row at ss_cold even for a short 14 us after RET rises, and from the settled retention state, as after a long stay, the limit acts only near the end of a 10 us short, which fails the current row too. With slow transistors and low-sheet passives at -40 C and 1.62 V the current in retention is still 103.2 mA when a 10 us short ends. `signoff/pending` keeps the short in retention open, and the datasheet names the runs. At 12 mA and 1.62 V the output lies 0.047 to 0.048% below its value at 1 mA at the three corners with nominal devices. With mismatch no run loads more than 10 mA.

Harden the logic with the stock OpenROAD flow on sky130hd:

    make flow

`make flow` runs `flow/run.sh`, which routes `diotra_ctl` in `build/flow` on one core and prints the worst setup and hold slack at the slow and fast corners and the count of routing, DRC and antenna violations.

## Sign-off

The project is judged by `signoff`, a sign-off tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Each configuration holds its figures to a locked copy of the specification's limits, and `signoff/` keeps a copy of every locked file.

`signoff run signoff/refcore.toml` checks the drawn reference core: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, the extracted reference's start-up at the three corners, and the two planted faults of the core. `signoff run signoff/loop.toml` checks the drawn amplifier and pass device in the same way, with the current limit of the two extracted blocks alone and their two planted faults. `signoff run signoff/fuse.toml` checks the drawn detector, sense latches and links, with the fuse read cases on the three extracted blocks alone, and `signoff run signoff/comparator.toml` the drawn comparator, with its offset without mismatch and the planted stub. `signoff run signoff/diotra.toml` runs every whole-circuit bench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, on all eight extracted blocks, together with the fuse read path, the program current, the retention mode, the current limit, the model, the logic testbenches, the OpenROAD flow, the goal on the untrimmed spread and its four planted faults. CI runs `make test` in a fresh clone, which runs the Python tests and the five sign-off runs side by side, and fails on SIGNOFF FAIL.

The run behind the results table took 35.7 minutes on 8 cores and 198.8 CPU-minutes (193.9 user and 4.9 sys as `time` printed them, `.ci/run` on a clean clone with an empty HOME, installation included), with 1288 s in the whole-circuit spec phase and 826 s in its planted faults. The later run on 32a0c98, which simulates the same circuits with the same benches, took 39.9 minutes and 225.8 CPU-minutes (220.8 user and 5.1 sys), with 1471 s and 890 s in those phases; the cause of that spread between two runs on this machine was not looked into. Both are over the 30 minutes that CI aims at and over the 180 CPU-minutes that a 2-core machine could finish within CI's 120 minutes, and `signoff/pending` lists it. Most of the planted faults' time is the `ea_pair_size` fault's two runs of the `model` bench, one after the other on one core. The `load_range` rows add 20 mismatch samples of about 40 CPU-seconds each. Both runs ended with SIGNOFF PASS for `refcore`, `loop`, `fuse` and `comparator` and SIGNOFF OPEN for `diotra`, whose two open rows are the retention undershoot and the program current, and in both every planted fault was caught.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`ref`, `ladder`, `ea`, `pass`, `comparator`, `por`, `efuse`, `fuse_links`) and the top level `diotra.spice` |
| `rtl/` | `diotra_ctl.sv`, the logic top with the code select and the program walk, and `trim_sar.sv`, the binary search inside it |
| `flow/` | The OpenROAD flow set-up for `diotra_ctl` on sky130hd and `run.sh`, which runs it |
| `model/` | The Python output model and the trim yield record |
| `benches/` | ngspice decks, the temperature, retention and model command benches, the links of a trimmed part and the measurement script |
| `layout/` | `refcore.py`, which draws every analog leaf, with one script a leaf (`ref.py`, `ladder.py`, `ea.py`, `pass.py`, `comparator.py`, `por.py`, `efuse.py`, `fuse_links.py`) and the device shapes and placement helpers in `devices.py` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Measurement and model tests, the two logic testbenches, the planted faults in `tests/faults/` and `check_spread.sh`, which the `ea_pair_size` fault runs |
| `doc/` | Datasheet, design review table, design notes, the trim yield record, plots that `doc/plots.py` draws from the last sign-off run, and the layout plots that `doc/layout_plot.py` draws from the GDS |
