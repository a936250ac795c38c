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

The reference is the sum of the gate-source voltage of one subthreshold nfet_01v8, which falls with temperature, and the difference of gate-source voltages of two subthreshold devices of unequal W/L, which rises with it. The sum is set where its drift is zero (0.78 V on this kit) and scaled to 0.6 V.

## Results

Every figure below comes from one `signoff run signoff/diotra.toml` of the commit that added this table, on the schematic netlists with estimated wire loads and junction areas. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The layout is not drawn yet, so no figure comes from an extracted netlist.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output at 1 mA after the on-chip search | 1.182 to 1.218 V | 1.1979 V | 1.1997 V | 1.2006 V | met |
| Same, 10 mismatch samples at 27 C at each corner (comparator offset included) | 1.182 to 1.218 V | 1.1907 to 1.2057 V over all 30 samples | | | met |
| Lowest output, -40 to 85 C, code found at 27 C, TREF moved by 0 and 9 mV each way | at least 1.164 V | 1.1893 V | 1.1953 V | 1.1858 V | met |
| Highest output, same | at most 1.236 V | 1.2105 V | 1.2169 V | 1.2171 V | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 123 mV | 98 mV | 139 mV | met |
| Phase margin at 0.1 and 10 mA | at least 45 deg | 85.5, 89.6 deg | 83.5, 90.8 deg | 85.6, 89.0 deg | met |
| Unity-gain frequency at 0.1 and 10 mA | | 0.51, 1.34 MHz | 0.59, 1.17 MHz | 0.51, 1.54 MHz | |
| Supply rejection at 10 kHz and 10 mA | at least 34 dB | 37.8 dB | 36.8 dB | 39.2 dB | met |
| Reference rejection at 10 kHz | | 57.3 dB | 56.0 dB | 58.3 dB | |
| Quiescent current, no load, clock stopped | at most 60 uA | 47.5 uA | | | met |
| Start-up with 10 mA, output within 2% | at most 20 us | 10.7 us | 12.2 us | 10.0 us | met |
| Reference within 1% after a 10 us ramp ends | at most 10 us | 2.3 us | 3.3 us | 1.4 us | met |
| Reference within 1% after a 1 ms ramp ends | at most 10 us | 0 us | 0 us | 0 us | met (settled before the ramp ends) |
| Drift of the trimmed output, box method (stretch) | at most 100 ppm/C | 30.4 ppm/C | | | met |
| Comparator offset, sigma of 30 samples (stretch) | at most 3 mV | 2.46 mV | | | met |
| Trim logic testbench failures and unknown outputs | 0 | 0 and 0 | | | met |

The untrimmed output at code 10000 is 1.206 V at tt, 1.226 V at ss_cold and 1.201 V at ff_hot, so the plus and minus 11% of the ladder leaves most of its range in hand. Releasing the 10 mA load overshoots to 1.337 V, which no row bounds. The Python model, the drawn reference core, the logic's OpenROAD flow and the planted faults are not built yet. Every open item stands in `signoff/pending` with its reason, and `doc/design-notes.md` records the design failures met.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Python 3 with numpy and scipy (pytest for the tests), and the `signoff` command. `.ci/run` installs the Python packages and checks for the rest.

Run the whole circuit, with the trim logic searching at 1 mA against a 1.2 V tester reference through 1 kohm:

    make trim CORNER=ff

Run the tests and the sign-off, as CI does:

    make test

`make sim CORNER=ss TEMP=-40` runs every bench at one corner (tt, ss for ss_cold, ff for ff_hot), including the block benches that no row names (`ladder_tree`, `ref_temp`, `ref_cell_start`, `comparator_sar`). `make crossings` runs the shortest benches at four crossings of the supply, temperature and passive ranges beyond the sign-off corners, and `doc/design-notes.md` records its results. `make layout`, `make extract` and `make yield` stop with an error until the drawn core and the model exist.

## Sign-off

The project is judged by `signoff`, a sign-off tool that the project needs but does not contain. `signoff run signoff/diotra.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the limits in `signoff/diotra.limits.toml`, which is a locked copy of the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. CI runs `make test` in a fresh clone and fails on SIGNOFF FAIL. A whole run took 2.5 minutes on 8 cores (`.ci/run` on a clean clone, installation included).

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`ref`, `ladder`, `ea`, `pass`, `comparator`) and the top level `diotra.spice` |
| `rtl/` | `trim_sar.sv`, the binary search |
| `benches/` | ngspice decks, the temperature command bench and the measurement script |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Measurement tests and the trim logic testbench |
| `doc/` | Datasheet, design review table, design notes, and plots that `doc/plots.py` draws from the last sign-off run |
