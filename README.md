# DIOTRA

DIOTRA is a capacitor-less low-dropout regulator for the SKY130 process. It turns a 1.62 to 1.98 V input into a 1.2 V rail for a microcontroller core that draws 0.1 to 10 mA, from -40 to 85 C, with only the core's own 200 pF of decoupling on the output. A subthreshold MOS reference sets 0.6 V, a folded-cascode amplifier with a low-Vt PMOS pair drives a pfet_01v8 pass device, and a 5-bit ladder in the feedback divider trims the output. On the tester, a StrongARM comparator and a 5-bit binary search find the trim code against a 1.2 V reference, and a program walk blows the code into six fuses. At every power-up a power-on detector reads the fuses and the logic applies the fused code through gates alone, so a part in the field starts trimmed with its trim clock stopped.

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

The reference is the sum of the gate-source voltage of one subthreshold nfet_01v8, which falls with temperature, and the difference of gate-source voltages of two subthreshold devices of unequal W/L, which rises with it. The sum is set where its drift is zero and scaled to about 0.6 V by a 3 : 12 divider. The reference and the trim ladder form the drawn reference core, `refcore`, which a klayout.db script draws from plain shapes and which every whole-circuit figure below simulates as Magic extracts it.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 1e9fddc, which ran `signoff run signoff/refcore.toml` and `signoff run signoff/diotra.toml` and took 16.5 minutes on 8 cores. The commit that added this table changed only documents. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). In every whole-circuit row the reference and the ladder are Magic's extraction of their drawing, with capacitance only, and the amplifier, the pass device and the comparator are schematics with estimated wire loads and junction areas. signoff labels such rows "met on the schematic" because part of the circuit is still schematic. The Netlist column says which blocks each figure simulates.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Output at 1 mA after the on-chip search | 1.182 to 1.218 V | 1.2013 V | 1.2006 V | 1.1990 V | extracted core | met |
| Same, 10 mismatch samples at each corner (comparator offset included) | 1.182 to 1.218 V | 1.1946 to 1.2038 V over all 30 samples | | | extracted core | met |
| Lowest output, -40 to 85 C, code found at 27 C, TREF moved by 0 and 9 mV each way | at least 1.164 V | 1.1929 V | 1.1873 V | 1.1926 V | extracted core | met |
| Highest output, same | at most 1.236 V | 1.2140 V | 1.2177 V | 1.2153 V | extracted core | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 119.0 mV | 95.2 mV | 133.9 mV | extracted core | met |
| Overshoot during the rising step, and after the release | | 0, 125.4 mV | 0, 109.9 mV | 0, 132.5 mV | extracted core | |
| Phase margin at 0.1 and 10 mA | at least 45 deg | 90.7, 96.5 deg | 90.8, 96.7 deg | 88.1, 96.0 deg | extracted core | met |
| Unity-gain frequency at 0.1 and 10 mA | | 0.40, 1.14 MHz | 0.48, 1.01 MHz | 0.41, 1.28 MHz | extracted core | |
| Supply rejection at 10 kHz and 10 mA | at least 34 dB | 37.2 dB | 36.1 dB | 38.6 dB | extracted core | met |
| Reference rejection at 10 kHz | | 55.1 dB | 55.2 dB | 56.1 dB | extracted core | |
| Quiescent current, no load, clock stopped, unprogrammed part after its power-up read | at most 60 uA | 49.2 uA | | | extracted core | met |
| Start-up with 10 mA, output within 2%, unprogrammed part | at most 20 us | 11.35 us | 13.26 us | 9.34 us | extracted core | met |
| Start-up with 10 mA of a part fused with code 25, CODE showing 25 at the end | at most 20 us | 11.28 us | 13.16 us | 9.28 us | extracted core, schematic read path | met |
| Fuse read errors, two patterns, 10 us and 100 us ramps, brown-out, PG high through the ramp, margin read | 0 | 0, and 0 in 10 mismatch samples | 0 | 0 | schematic `por`, `efuse` | met |
| Rising and falling trip point of pok, 1 ms ramps | rising 1.0 to 1.5 V, hysteresis at least 50 mV | 1.259, 1.184 V | 1.402, 1.318 V | 1.118, 1.044 V | schematic `por` | met |
| Width of rd, pok to the end of rd, 10 us ramp | 0.5 to 2 us, at most 2 us | 1.09, 1.09 us | 1.17, 1.18 us | 1.01, 1.02 us | schematic `por` | met |
| Largest link current during the read, supply current of `por` and the latches after it | at most 0.5 mA, at most 1.1 uA at tt | 0.162 mA, 0.24 uA | 0.157 mA, 0.20 uA | 0.165 mA, 0.95 uA | schematic `por`, `efuse` | met |
| Reference within 1% after a 10 us ramp ends | at most 10 us | 2.3 us | 3.6 us | 1.5 us | extracted core | met |
| Reference within 1% after a 1 ms ramp ends | at most 10 us | 0 us | 0 us | 0 us | extracted core | met (settled before the ramp ends) |
| Drawn reference alone within 1% after a 10 us ramp ends | at most 10 us | 0.28 us | 2.06 us | 0.18 us | extracted `ref` | met |
| DRC (KLayout and Magic) and LVS of `ref` and `ladder` | no error, match | | | | layout | met |
| Model against the transistors, largest gap from -40 to 85 C | at most 0.5% | 0.0005% | 0.0005% | 0.0007% | model, and extracted core | met |
| Modelled search finds the transistors' code | | 1 (code 18) | 1 (code 19) | 1 (code 17) | model, and extracted core | |
| Untrimmed spread under mismatch, 3 sigma (stretch) | at most 5% | 3.52% | | | model | met |
| Drift of the trimmed output, box method (stretch) | at most 100 ppm/C | 29.4 ppm/C | | | extracted core | met |
| Comparator offset, sigma of 30 samples (stretch) | at most 3 mV | 2.46 mV | | | schematic comparator | met |
| Trim logic testbench failures and unknown outputs | 0 | 0 and 0 | | | RTL | met |
| Routed logic, worst setup and hold slack at slow and fast corners, 5% derate | at least 0 | 496.3 ns, 0.09 ns | | | routed sky130hd layout | met |
| Routed logic, routing, DRC and antenna violations | 0 | 0 | | | routed sky130hd layout | met |

The untrimmed output at code 10000 is 1.218 V at tt, 1.235 V at ss_cold (-40 C) and 1.215 V at ff_hot (85 C), so the plus and minus 11% of the ladder leaves most of its range in hand. The four planted faults are `ref_startup` (the start-up injectors' gates on VSS, in the schematic and the drawing alike), which fails the drawn core's start-up with 1020 us at every corner, `ladder_tap` (one leaf switch drawn to the neighbouring tap), which fails LVS, `logic_half` (HALF left low after DONE), which fails the logic testbench with 175 failures, and `ea_pair_size` (the amplifier's input pair at the minimum size), which raises the model's untrimmed spread from 3.52 to 14.31%. signoff caught the first three. It refuses a fault aimed at a `[[goal]]`, so `ea_pair_size` stands open in `signoff/pending` with a reason that starts with `tool:`, and `make fault-ea-pair-size`, which `make test` runs, catches it instead. `make yield` trimmed 100,000 modelled parts at each corner, and all of them landed within 1.5% at 27 C and within 3% from -40 to 85 C (`doc/yield.md`). `make tempco-mismatch`, outside CI, kept the output between 1.1857 and 1.2201 V from -40 to 85 C over 10 mismatch samples at each corner, in a run made before the load-step repair. `doc/design-notes.md` records the design failures met.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Magic, netgen and KLayout, Yosys, OpenROAD and its flow scripts under `FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and the klayout module (pytest for the tests; matplotlib draws the plots and the yield test writes one), and the `signoff` command. `.ci/run` installs the Python packages that CI uses and checks for the rest.

Run the whole circuit, with the trim logic searching at 1 mA against a 1.2 V tester reference through 1 kohm:

    make trim CORNER=ff

Run the tests and the sign-off, as CI does:

    make test

`make sim CORNER=ss TEMP=-40` runs every bench at one corner (tt, ss for ss_cold, ff for ff_hot), including the block benches that no row names (`ladder_tree`, `ref_temp`, `ref_cell_start`, `comparator_sar`, `por`, `efuse`). `make crossings` runs the shortest benches at four crossings of the supply, temperature and passive ranges beyond the sign-off corners, and `doc/design-notes.md` records its results. `make sim` takes `ref` and `ladder` from their drawing, except for `ref_cell_start`, which probes device currents and so runs on the schematic.

Draw the reference core and check it:

    make layout
    make extract

`make layout` writes `build/layout/ref.gds`, `build/layout/ladder.gds` and the top cell `refcore.gds` that stacks them for the plot. `make extract` runs the LVS match and writes the extracted netlists to `build/extracted/`. `make layout-plot` draws `doc/refcore.png`. `make tempco-mismatch` runs the temperature bench with 10 mismatch samples at each corner on the extracted core, which takes about 70 CPU-minutes, and `doc/design-notes.md` records its result. `make yield` runs the `model` bench at the three corners and trims 100,000 modelled parts at each, which takes about 10 CPU-minutes. It writes the trim yield record `doc/yield.md` and its histogram `doc/yield.png`.

Harden the logic with the stock OpenROAD flow on sky130hd:

    make flow

`make flow` runs `flow/run.sh`, which routes `diotra_ctl` in `build/flow` on one core and prints the worst setup and hold slack at the slow and fast corners and the count of routing, DRC and antenna violations.

## Sign-off

The project is judged by `signoff`, a sign-off tool that the project needs but does not contain. It has two configurations, each holding its figures to a locked copy of the specification's limits. `signoff run signoff/refcore.toml` checks the drawn reference core: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, the extracted reference's start-up at the three corners, and the two planted faults of the core. `signoff run signoff/diotra.toml` runs every whole-circuit bench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, on the extracted core, together with the fuse read path, the model, the logic testbenches, the OpenROAD flow, the goal on the untrimmed spread and the three planted faults of the circuit and the logic. signoff plants `ea_pair_size` in its own copy and runs `tests/check_spread.sh` there, which runs the `model` bench at tt and fails when the untrimmed spread exceeds the goal. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI runs `make test` in a fresh clone, which runs the Python tests and both sign-off runs, and fails on SIGNOFF FAIL. The run behind the results table took 16.5 minutes on 8 cores (`.ci/run` on a clean clone, installation included), and ended with SIGNOFF PASS for `refcore` and SIGNOFF OPEN for `diotra`, whose open items are the seven retention rows in `signoff/pending`. All three planted faults of `diotra` were caught: `logic_half` with 357 failures, `fuse_sense_ref` with up to 5 errors in the mismatch samples, and `ea_pair_size` with an untrimmed spread of 14.31% against 3.52% clean.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`ref`, `ladder`, `ea`, `pass`, `comparator`, `por`, `efuse`, `fuse_links`) and the top level `diotra.spice` |
| `rtl/` | `diotra_ctl.sv`, the logic top with the code select and the program walk, and `trim_sar.sv`, the binary search inside it |
| `flow/` | The OpenROAD flow set-up for `diotra_ctl` on sky130hd and `run.sh`, which runs it |
| `model/` | The Python output model and the trim yield record |
| `benches/` | ngspice decks, the temperature and model command benches and the measurement script |
| `layout/` | `refcore.py`, which draws the reference core, with the leaf cells `ref.py` and `ladder.py` and the device shapes in `devices.py` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Measurement and model tests, the two logic testbenches, the planted faults in `tests/faults/` and `check_spread.sh`, which the `ea_pair_size` fault runs |
| `doc/` | Datasheet, design review table, design notes, the trim yield record, plots that `doc/plots.py` draws from the last sign-off run, the layout plot that `doc/layout_plot.py` draws from the GDS, and `area.py`, which estimates the area of the undrawn blocks |
