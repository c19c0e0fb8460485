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

The table below gives the specification's rows as they stand. Every figure is from run S1, `signoff run signoff/julquad.toml` of commit 6fd2ae9 on 2026-12-25, on the schematic with estimated wire loads (no layout is drawn yet). Rows over mismatch give the worst of five fixed seeds at each corner. The CI run of commit c1185ce, on a clean clone, gave the same figures.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain at 3 MHz IF (dB) | at least 18 | 24.48 | 25.40 | 22.12 |
| Direct 2.403 GHz tone to 3 MHz (dB) | at least 18 | 24.36 | not run | not run |
| IF response, 3 MHz against 1 MHz (dB) | within 1.5 | -0.65 | -0.62 | -0.76 |
| Supply rejection at 1 MHz, worst seed (dB) | at least 34 | 71.5 | 63.7 | 72.4 |
| Differential IF offset, worst seed (mV) | at most 25 | 4.34 | 4.86 | 3.83 |
| TIA loop phase margin (deg) | at least 55 | 87.7 | 90.7 | 76.1 |
| CMFB loop phase margin (deg) | at least 50 | 68.6 | 74.5 | 63.9 |
| Start-up, input common mode against vref (mV) | at most 20 | 0.60 | 6.73 | 7.11 |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | 0.0002 | 0.0004 |
| Supply current (mA) | at most 7 | 4.94 | not run | not run |
| LO crossing above switch turn-on (mV), own row | at least 50 | 257 | 101 | 458 |
| In-band IIP3 from the model (dBm) | at least -10 | not built | not built | not built |
| Model against transistors (dB) | at most 1 | not built | not built | not built |
| Input noise at 1 MHz (nV/rtHz), stretch | at most 4 | not built | not built | not built |
| LO leakage at the RF pins (dBm), stretch | at most -60 | see below | see below | see below |

The schematic is exactly symmetric, so the LO cancels at the RF pins and the leakage bench reads below -250 dBm. That figure means only that no leakage arises without mismatch or layout, and the row is judged on the extracted core once it exists. The tone row and the supply current are bounded at tt only.

What is not built yet, and every row not met, stands in `signoff/pending`, which CI prints. The documents under `doc/` hold the design review's findings, the design failures met and the runs that cover the findings.

## 2. Ports

The top level `julquad` in `spice/julquad.spice` has these ports.

| Port | Direction | Level | Bench connection |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | 100 ohm differential source, no DC |
| lo_p, lo_n | in | 0 to vdd square wave | 50 ohm each, complementary, 30 ps edges |
| if_p, if_n | out | common mode about 0.6 V | 10 kohm in parallel with 2 pF each to vss |
| ibias | in | about 0.57 V | 20 uA from a source at vdd |
| vdd, vss | supply | 1.08 to 1.32 V | |

## 3. Use

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which judges every row over the corners and mismatch seeds. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

Two commands set up the Python environment and run the main job, the three-phase conversion at tt, which prints the gain.

```
make setup
make sim
```

`make test` runs the Python tests and then `signoff run` on each configuration in `signoff/`. `.ci/run` installs what CI needs and calls `make test`.

| Target | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into `build/xschem/` |
| `make sim` | conversion bench at tt |
| `make gm-block` | transconductor block bench at tt (gm and current per side) |
| `make lo-crossing` | LO buffer bench at tt (phase crossing less switch turn-on) |
| `make test` | pytest, then the whole sign-off |

## 4. Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, transconductor, quad, lo_buffer, tia_opamp, cmfb |
| `spice/julquad.spice` | hand-written top level with Cc, Rf, Cf, the TIA input capacitor and wire loads |
| `benches/` | ngspice benches, one per figure, with shared includes |
| `julquad/` | Python: record fits, the three-phase routine, bench figures |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | design review table, design failures, verification runs |

## 5. Work not built yet

The Python model, the drawn core and the datasheet are not built yet. The model will fit its parameters from block simulations at each corner: the transconductor's first- and third-order terms as the current delivered through Cc into the held quad against the RF pin voltage, the LO buffer's switching function with its harmonics at fLO, 3 fLO and 5 fLO, and the TIA's transimpedance. The TIA's third-order term must come from a two-tone transient of the TIA alone, with IM3 products near 3 MHz, the running quad's resistance at its inputs and the full IF load. A static transfer sweep sees the op-amp's DC loop gain, about 40 dB, far above the in-band loop gain near 3 MHz, and would overstate the TIA's IIP3.
