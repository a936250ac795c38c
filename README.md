# DIOTRA

DIOTRA is a capacitor-less low-dropout regulator for the SKY130 process. It turns a 1.62 to 1.98 V input into a 1.2 V rail for a microcontroller core that draws 0.1 to 10 mA, from -40 to 85 C, with only the core's own 200 pF of decoupling on the output. A subthreshold MOS reference sets 0.6 V, a folded-cascode amplifier with a low-Vt PMOS pair drives a pfet_01v8 pass device, and a 5-bit ladder in the feedback divider trims the output. On the tester, a StrongARM comparator and a 5-bit binary search find the trim code against a 1.2 V reference, and the code leaves the IP on pins so that the microcontroller can store it.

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
 TREF ─ 1 kohm ─►┌────────┴──┐  DEC  ┌──────────┐               │
 TCLK ──────────►│ comparator│──────►│ trim_sar │──► CODE[4:0], DONE
 VOUT ──────────►│ StrongARM │       │ (SV)     │◄── RST_N, TRIM
                 └───────────┘       └──────────┘
```

The reference is the sum of the gate-source voltage of one subthreshold nfet_01v8, which falls with temperature, and the difference of gate-source voltages of two subthreshold devices of unequal W/L, which rises with it. The sum is set where its drift is zero and scaled to about 0.6 V by a 3 : 12 divider. The reference and the trim ladder form the drawn reference core, `refcore`, which a klayout.db script draws from plain shapes and which every whole-circuit figure below simulates as Magic extracts it.

## Results

Every figure below comes from one `.ci/run` on a clean clone of the commit just before the one that added this table, which ran `signoff run signoff/refcore.toml` and `signoff run signoff/diotra.toml`. The commit that added the table changed only documents and plots. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). In every whole-circuit row the reference and the ladder are Magic's extraction of their drawing, with capacitance only, and the amplifier, the pass device and the comparator are schematics with estimated wire loads and junction areas. signoff labels such rows "met on the schematic" because part of the circuit is still schematic. The Netlist column says which blocks each figure simulates.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Output at 1 mA after the on-chip search | 1.182 to 1.218 V | 1.1956 V | 1.2033 V | 1.2019 V | extracted core | met |
| Same, 10 mismatch samples at 27 C at each corner (comparator offset included) | 1.182 to 1.218 V | 1.1939 to 1.2068 V over all 30 samples | | | extracted core | met |
| Lowest output, -40 to 85 C, code found at 27 C, TREF moved by 0 and 9 mV each way | at least 1.164 V | 1.1953 V | 1.1899 V | 1.1871 V | extracted core | met |
| Highest output, same | at most 1.236 V | 1.2163 V | 1.2118 V | 1.2182 V | extracted core | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 123.8 mV | 99.2 mV | 139.8 mV | extracted core | met |
| Overshoot during the rising step, and after the release | | 130.8, 127.6 mV | 118.5, 111.9 mV | 14.2, 134.7 mV | extracted core | |
| Phase margin at 0.1 and 10 mA | at least 45 deg | 84.8, 89.5 deg | 83.0, 90.5 deg | 84.6, 89.1 deg | extracted core | met |
| Unity-gain frequency at 0.1 and 10 mA | | 0.50, 1.28 MHz | 0.57, 1.13 MHz | 0.50, 1.47 MHz | extracted core | |
| Supply rejection at 10 kHz and 10 mA | at least 34 dB | 37.2 dB | 36.2 dB | 38.6 dB | extracted core | met |
| Reference rejection at 10 kHz | | 55.1 dB | 55.2 dB | 56.1 dB | extracted core | |
| Quiescent current, no load, clock stopped | at most 60 uA | 47.9 uA | | | extracted core | met |
| Start-up with 10 mA, output within 2% | at most 20 us | 11.1 us | 12.6 us | 10.0 us | extracted core | met |
| Reference within 1% after a 10 us ramp ends | at most 10 us | 2.7 us | 3.8 us | 1.6 us | extracted core | met |
| Reference within 1% after a 1 ms ramp ends | at most 10 us | 0 us | 0 us | 0 us | extracted core | met (settled before the ramp ends) |
| Drawn reference alone within 1% after a 10 us ramp ends | at most 10 us | 0.28 us | 2.06 us | 0.18 us | extracted `ref` | met |
| DRC (KLayout and Magic) and LVS of `ref` and `ladder` | no error, match | | | | layout | met |
| Drift of the trimmed output, box method (stretch) | at most 100 ppm/C | 29.4 ppm/C | | | extracted core | met |
| Comparator offset, sigma of 30 samples (stretch) | at most 3 mV | 2.46 mV | | | schematic comparator | met |
| Trim logic testbench failures and unknown outputs | 0 | 0 and 0 | | | RTL | met |

The untrimmed output at code 10000 is 1.221 V at tt, 1.238 V at ss_cold and 1.218 V at ff_hot, so the plus and minus 11% of the ladder leaves most of its range in hand. Releasing the 10 mA load overshoots to 1.350 V at tt, which no row bounds. Both planted faults of the drawn core were caught: `ref_startup` (the start-up injectors' gates on VSS, in the schematic and the drawing alike) fails the start-up row with 1020 us at every corner, and `ladder_tap` (one leaf switch drawn to the neighbouring tap) fails LVS. `make tempco-mismatch`, outside CI, kept the output between 1.1857 and 1.2201 V from -40 to 85 C over 10 mismatch samples at each corner. The Python model, the logic's OpenROAD flow and their two planted faults are not built yet. Every open item stands in `signoff/pending` with its reason, and `doc/design-notes.md` records the design failures met.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Magic, netgen and KLayout, Python 3 with numpy, scipy and the klayout module (pytest for the tests), and the `signoff` command. `.ci/run` installs the Python packages and checks for the rest.

Run the whole circuit, with the trim logic searching at 1 mA against a 1.2 V tester reference through 1 kohm:

    make trim CORNER=ff

Run the tests and the sign-off, as CI does:

    make test

`make sim CORNER=ss TEMP=-40` runs every bench at one corner (tt, ss for ss_cold, ff for ff_hot), including the block benches that no row names (`ladder_tree`, `ref_temp`, `ref_cell_start`, `comparator_sar`). `make crossings` runs the shortest benches at four crossings of the supply, temperature and passive ranges beyond the sign-off corners, and `doc/design-notes.md` records its results. `make sim` takes `ref` and `ladder` from their drawing, except for `ref_cell_start`, which probes device currents and so runs on the schematic.

Draw the reference core and check it:

    make layout
    make extract

`make layout` writes `build/layout/ref.gds`, `build/layout/ladder.gds` and the top cell `refcore.gds` that stacks them for the plot. `make extract` runs the LVS match and writes the extracted netlists to `build/extracted/`. `make layout-plot` draws `doc/refcore.png`. `make tempco-mismatch` runs the temperature bench with 10 mismatch samples at each corner on the extracted core, which takes about 70 CPU-minutes, and `doc/design-notes.md` records its result. `make yield` stops with an error until the model exists.

## Sign-off

The project is judged by `signoff`, a sign-off tool that the project needs but does not contain. It has two configurations, each holding its figures to a locked copy of the specification's limits. `signoff run signoff/refcore.toml` checks the drawn reference core: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, the extracted reference's start-up at the three corners, and the two planted faults of the core. `signoff run signoff/diotra.toml` runs every whole-circuit bench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, on the extracted core. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI runs `make test` in a fresh clone and fails on SIGNOFF FAIL. The run behind the results table took 6.1 minutes on 8 cores (`.ci/run` on a clean clone, installation included), and ended with SIGNOFF PASS for `refcore` and SIGNOFF OPEN for `diotra`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`ref`, `ladder`, `ea`, `pass`, `comparator`) and the top level `diotra.spice` |
| `rtl/` | `trim_sar.sv`, the binary search |
| `benches/` | ngspice decks, the temperature command bench and the measurement script |
| `layout/` | `refcore.py`, which draws the reference core, with the leaf cells `ref.py` and `ladder.py` and the device shapes in `devices.py` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Measurement tests, the trim logic testbench and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, plots that `doc/plots.py` draws from the last sign-off run, and the layout plot that `doc/layout_plot.py` draws from the GDS |
