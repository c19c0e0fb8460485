# julquad

julquad is a 2.4 GHz current-mode receive mixer for the low-IF Bluetooth LE radio of a wearable patch chip, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It converts the differential LNA output to a differential IF of 0.5 to 3 MHz and runs on 1.08 to 1.32 V from -10 to 70 C.

A pseudo-differential pair of split-gate CMOS inverters turns the RF voltage into a current. Each inverter's NMOS current is mirrored from the 20 uA reference and its PMOS gate is self-biased from its own output, so the current and gm hold at 1.08 V in the slow corner. MIM capacitors couple the current into a passive NMOS double-balanced quad, switched by CMOS inverter LO buffers. The quad feeds the virtual grounds of a fully differential two-stage Miller TIA with Rf and Cf feedback. A continuous-time CMFB holds the TIA inputs, and with them the quad, at 0.3 V, and level-shift sinks at the TIA inputs lift the outputs to about 0.6 V.

```
                Cin (two a side)     Cc                          Rf || Cf
 rf_p ──┤├──[ inverter ]──┤├──┐   ┌──────────────┐   ┌───────────┬──────── if_p
                              ╞═══╡ switch quad  ╞═══╡ tia_opamp │
 rf_n ──┤├──[ inverter ]──┤├──┘   └──────────────┘   └───────────┴──────── if_n
                                     ▲        ▲          ▲   sinks at the inputs
 lo_p ──[ lo_buffer ]────────────────┘        │        [cmfb] senses the inputs
 lo_n ──[ lo_buffer ]─────────────────────────┘
 ibias ──[ bias ]── inverter NMOS, op-amp, sinks, CMFB, 0.3 V reference
```

## 1. Results

The table below gives the specification's rows on two views at each corner. The schematic view simulates every block from its xschem schematic, with estimated loads for the routes between the cells. The extracted view simulates the drawn quad, LO buffers, TIA op-amp and CMFB from their extraction with parallel fingers merged, and the transconductor and bias block from their schematics. Schematic figures are from run S2, `signoff sim signoff/julquad.toml BENCH --schematic` for each row's bench, of commit 63f2388. Extracted figures are from run E1, `.ci/run` on a clean clone of commit 046ed95 with an empty HOME, whose `signoff run signoff/julquad.toml` signs off that view. Rows over mismatch give the worst of five fixed seeds at each corner.

| Row | Limit | Schematic tt | Schematic slow_cold | Schematic fast_hot | Extracted tt | Extracted slow_cold | Extracted fast_hot |
|---|---|---|---|---|---|---|---|
| Conversion gain at 3 MHz IF (dB) | at least 18 | 25.10 | 25.81 | 23.32 | 25.08 | 25.74 | 23.37 |
| Direct 2.403 GHz tone to 3 MHz (dB) | at least 18 | 24.98 | not run | not run | 24.94 | not run | not run |
| IF response, 3 MHz against 1 MHz (dB) | within 1.5 | -0.58 | -0.55 | -0.66 | -0.57 | -0.55 | -0.63 |
| Supply rejection at 1 MHz, worst seed (dB) | at least 34 | 70.80 | 63.15 | 72.17 | 71.14 | 64.98 | 71.95 |
| Differential IF offset, worst seed (mV) | at most 25 | 4.39 | 4.90 | 3.88 | 4.55 | 5.17 | 3.90 |
| TIA loop phase margin (deg) | at least 55 | 97.85 | 91.00 | 84.79 | 97.55 | 88.96 | 84.80 |
| CMFB loop phase margin (deg) | at least 50 | 64.49 | 71.13 | 58.65 | 65.18 | 71.87 | 59.28 |
| Start-up, input common mode against vref (mV) | at most 20 | 0.14 | 6.60 | 5.57 | 3.41 | 9.59 | 1.78 |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | 0.0002 | 0.0004 | 0.0004 | 0.0002 | 0.0004 |
| Supply current (mA) | at most 7 | 5.17 | not run | not run | 5.17 | not run | not run |
| LO crossing above switch turn-on (mV), own row | at least 50 | 257.2 | 100.9 | 458.3 | 250.1 | 89.67 | 452.0 |
| LO leakage at the RF pins (dBm), stretch | at most -60 | -265.5 | -271.9 | -261.2 | -90.13 | -84.31 | -92.89 |
| In-band IIP3 from the model (dBm) | at least -10 | not built | not built | not built | not built | not built | not built |
| Model against transistors (dB) | at most 1 | not built | not built | not built | not built | not built | not built |
| Input noise at 1 MHz (nV/rtHz), stretch | at most 4 | not built | not built | not built | not built | not built | not built |
| Whole-mixer two-tone intercept (dBm), run T1, not a row | | not run | not run | not run | -0.17 | 1.27 | -4.11 |

The schematic is exactly symmetric, so its LO leakage reads below -250 dBm, which only says that no leakage arises without mismatch or layout. On the extracted core the layout's asymmetry sets it. The tone row and the supply current are bounded at tt only. The intercept line is not a row of the specification. It is the worst of the whole-mixer two-tone run T1 (`make two-tone` of commit 63f2388, in `doc/verification.rst`), with the IM3 slope between 2.86 and 3.56 dB per dB at every corner. The row itself will come from the model.

What is not built yet, and every row not met, stands in `signoff/pending`, which CI prints. The documents under `doc/` hold the design review's findings, the design failures met and the verification runs.

## 2. Ports

The top level `julquad` in `spice/julquad.spice` has these ports.

| Port | Direction | Level | Bench connection |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | 100 ohm differential source, no DC |
| lo_p, lo_n | in | 0 to vdd square wave | 50 ohm each, complementary, 30 ps edges |
| if_p, if_n | out | common mode about 0.6 V | 10 kohm in parallel with 2 pF each to vss |
| ibias | in | about 0.57 V | 20 uA from a source at vdd |
| vdd, vss | supply | 1.08 to 1.32 V | |

## 3. Drawn blocks

The quad, both LO buffers, the TIA op-amp and the CMFB are drawn by one Magic Tcl script each under `layout/`, with the kit's device generators placed and wired by coordinates. Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, with zero DRC errors, an LVS match and one row on the block alone, all met in run E1. The table gives their size and device counts. Magic extracts one transistor per finger. The mixer is simulated from the project's merge of that netlist (`julquad/merge.py`), which keeps each finger's width and junctions and counts each group of shorted dummies as a device.

| Block | Size (um) | Schematic MOS | Magic MOS | Merged MOS | Own row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| quad | 20.8 x 8.2 | 4 | 64 | 4 | switch Ron (ohm) | at most 100 | 40.4 | 83.2 | 29.4 |
| lo_buffer | 14.9 x 9.5 | 6 | 28 | 6 | crossing above switch turn-on (mV) | at least 50 | 235.8 | 88.8 | 434.3 |
| tia_opamp | 156.5 x 164.9 | 13 | 265 | 17 | open-loop DC gain with its load (dB) | at least 40 | 48.5 | 49.3 | 46.7 |
| cmfb | 68.0 x 57.4 | 11 | 92 | 13 | pull-up current per volt of input common mode (mS) | at least 3.2 | 8.47 | 8.82 | 7.99 |

The input pair, the first-stage loads and the sinks of the op-amp, and the sense and reference pairs of the CMFB are common-centroid arrays with dummies at their ends. The quad is two rows of interleaved fingers shifted by two fingers, so the four switches share one centroid, and each LO phase and each output sees the same wiring. The mirrors are interdigitated. Pictures of the blocks are in `doc/layout/`, made by `make pictures` (`layout/snapshot.py`) from the GDS files.

The project measures two of the kit's rules itself on every drawn block in `make test` (`julquad/rules.py`): every N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the wide-metal spacings of Metal1 to Metal5 and TopMetal2. Run E1 gave a largest distance from N+ outside a well to a substrate tie of 8.8 um (cmfb) against 20 um, and a smallest space beside a wide line of 0.33 um on Metal1 (rule 0.22 um) and 0.40 um on Metal2 (rule 0.24 um). No block has a line in the 10 um class or on TopMetal2.

Two planted faults are patches that the sign-off applies to a copy: the quad's lo_n strap stopping at the lower row (`tests/faults/quad_lo_strap.patch`), which LVS must refuse, and Miller capacitors sized a tenth of their area in the op-amp's schematic and drawing (`tests/faults/miller_size.patch`), which the TIA phase margin row must miss. Both were caught in run E1.

## 4. Use

The project needs ngspice, xschem, Magic, netgen, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which judges every row over the corners and mismatch seeds and runs DRC, LVS and extraction of the drawn blocks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

Two commands set up the Python environment and run the main job, the three-phase conversion at tt, which prints the gain.

```
make setup
make sim
```

`make test` runs the Python tests, the project's rule measurement and then `signoff run` on each configuration in `signoff/`. `.ci/run` installs what CI needs and calls `make test`.

| Target | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, builds the layouts and their merged extraction under `build/` |
| `make sim` | conversion bench at tt |
| `make gm-block` | transconductor block bench at tt (gm and current per side) |
| `make lo-crossing` | LO buffer bench at tt (phase crossing less switch turn-on) |
| `make two-tone` | whole-mixer two-tone at the three corners and two levels, about 20 minutes |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make rules` | LU.b and the wide-metal spacings on every drawn block |
| `make pictures` | PNG pictures of the drawn blocks into `doc/layout/` |
| `make test` | pytest, the rule measurement, then the whole sign-off |

## 5. Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, transconductor, quad, lo_buffer, tia_opamp, cmfb |
| `spice/julquad.spice` | hand-written top level with Cc, Rf, Cf, the TIA input capacitor and route loads |
| `layout/` | Magic Tcl script of each drawn block, the op-amp's GDS fix, the picture script |
| `benches/` | ngspice benches, one per figure, with shared includes |
| `julquad/` | Python: record fits, the three-phase routine, bench figures, the finger merge, the rule measurement |
| `signoff/` | sign-off configurations, the locked limits and the pending list, with `common/` holding the blocks' corners and `crossings/` holding the configuration of `make crossings` |
| `tests/` | pytest tests and the planted faults |
| `doc/` | design review table, design failures, verification runs, pictures of the drawn blocks |

## 6. Work not built yet

The Python model and the datasheet are not built yet. The model will fit its parameters from block simulations at each corner: the transconductor's first- and third-order terms as the current delivered through Cc into the held quad against the RF pin voltage, the LO buffer's switching function with its harmonics at fLO, 3 fLO and 5 fLO, and the TIA's transimpedance. The TIA's third-order term must come from a two-tone transient of the TIA alone, with IM3 products near 3 MHz, the running quad's resistance at its inputs and the full IF load. A static transfer sweep sees the op-amp's DC loop gain, about 45 dB, far above the in-band loop gain near 3 MHz, and would overstate the TIA's IIP3.
