# julquad

julquad is a 2.4 GHz current-mode receive mixer for the low-IF Bluetooth LE radio of a wearable patch chip, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It converts the differential LNA output to a differential IF of 0.5 to 3 MHz and runs on 1.08 to 1.32 V from -10 to 70 C.

A second top level, `julquad_iq`, is the quadrature mixer of the same radio, with I and Q outputs from one transconductor and a 25% LO (section 7).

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

The datasheet, `doc/datasheet.rst`, gives every row of the specification on the extracted view, the schematic view and the model at each corner, with the runs that made them, and the main curves. The table below gives the worst corner of each row on the views that the sign-off judges, from run J8, `signoff run signoff/julquad.toml` of commit 5d2b96b, which ended in SIGNOFF PASS, with the LO leakage from run J8L of commit a409db2. The extracted view simulates the drawn quad, LO buffers, TIA op-amp and CMFB from their extraction with parallel fingers merged, and the transconductor and bias block from their schematics. The model is fitted from block simulations of that view at the same corner.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Conversion gain at 3 MHz IF (dB) | at least 18 | 23.42 | fast_hot | extracted |
| Direct 2.403 GHz tone to 3 MHz (dB) | at least 18 | 24.97 | tt only | extracted |
| IF response, 3 MHz against 1 MHz (dB) | within 1.5 | -0.63 | fast_hot | extracted |
| Supply rejection at 1 MHz, worst seed (dB) | at least 34 | 64.26 | slow_cold | extracted |
| Differential IF offset, worst seed (mV) | at most 25 | 5.17 | slow_cold | extracted |
| TIA loop phase margin (deg) | at least 55 | 84.80 | fast_hot | extracted |
| CMFB loop phase margin (deg) | at least 50 | 59.28 | fast_hot | extracted |
| Start-up, input common mode against vref (mV) | at most 20 | 9.59 | slow_cold | extracted |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | tt | extracted |
| Supply current (mA) | at most 7 | 5.15 | tt only | extracted |
| In-band IIP3 (dBm) | at least -10 | -2.82 | fast_hot | model |
| Model against transistors, conversion gain (dB) | at most 1 | 0.33 | slow_cold | model |
| Input noise at 1 MHz (nV/rtHz), stretch | at most 4 | 5.10, missed | fast_hot | model |
| LO leakage at the RF pins (dBm), stretch | at most -60 | -115.56 | slow_cold | extracted |
| LO crossing above switch turn-on (mV), own row | at least 50 | 87.09 | slow_cold | extracted |

The input noise misses its stretch limit at fast_hot, where the LO overlap lowers the running quad's resistance and raises the op-amp's noise gain. A stretch row gates nothing, so the sign-off passes, and the miss stands in `signoff/pending`, which CI prints, with the three attempts of the design failure notes (section 8). The whole-mixer two-tone of `make two-tone` (run T1 of the verification runs) gives a worst intercept of -4.11 dBm at fast_hot, within 1.35 dB of the model at tt and fast_hot and 2.16 dB above it at slow_cold, where the model's in-phase sum of the RF side's and the TIA's terms is the lower bound (`doc/verification.rst`, section 11).

Run E7, `.ci/run` on a clean clone of commit 8141bf6 with an empty HOME, repeated every figure of this table and ended in SIGNOFF PASS for `julquad` and the four drawn blocks and in SIGNOFF PASS for `julquad_iq`. It took 17.6 minutes of wall time on 8 cores and 94.4 CPU-minutes, against a budget of 100; section 13 of `doc/verification.rst` gives the largest shares.

The documents under `doc/` hold the datasheet, the design review's findings, the design failures met and the verification runs.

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

The quad, both LO buffers, the TIA op-amp and the CMFB are drawn by one Magic Tcl script each under `layout/`, with the kit's device generators placed and wired by coordinates. Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, with zero DRC errors, an LVS match and one row on the block alone, all met in run E7. The table gives their size and device counts. Magic extracts one transistor per finger. The mixer is simulated from the project's merge of that netlist (`julquad/merge.py`), which keeps each finger's width and junctions and counts each group of shorted dummies as a device.

| Block | Size (um) | Schematic MOS | Magic MOS | Merged MOS | LO to in_p, in_n (fF) | Own row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| quad | 20.8 x 8.2 | 4 | 64 | 4 | lo_p 1.623, 1.635; lo_n 1.641, 1.626 | switch Ron (ohm) | at most 100 | 40.4 | 83.2 | 29.4 |
| lo_buffer | 14.9 x 9.5 | 6 | 28 | 6 | no RF input | crossing above switch turn-on (mV) | at least 50 | 235.8 | 88.8 | 434.3 |
| tia_opamp | 156.5 x 164.9 | 13 | 265 | 17 | no LO input | open-loop DC gain with its load (dB) | at least 40 | 48.5 | 49.3 | 46.7 |
| cmfb | 68.0 x 57.4 | 11 | 92 | 13 | no LO input | pull-up current per volt of input common mode (mS) | at least 3.2 | 8.47 | 8.82 | 7.99 |

The quad's two rows swap their LO bars, so each LO line runs beside both RF inputs. Its extraction couples lo_p to in_p by 1.623 fF and to in_n by 1.635 fF, and lo_n to in_p by 1.641 fF and to in_n by 1.626 fF (`make all` at commit a409db2, and the same in run E7), so the LO reaches the Cc nodes almost purely as common mode and neither mode mixes it to a running offset of more than 0.3 mV (failure note 7.3).

The input pair, the first-stage loads and the sinks of the op-amp, and the sense and reference pairs of the CMFB are common-centroid arrays with dummies at their ends. The quad is two rows of interleaved fingers shifted by two fingers, so the four switches share one centroid, and each LO phase and each output sees the same wiring. The mirrors are interdigitated. Pictures of the blocks are in `doc/layout/`, made by `make pictures` (`layout/snapshot.py`) from the GDS files.

The project measures two of the kit's rules itself on every drawn block in `make test` (`julquad/rules.py`): every N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the wide-metal spacings of Metal1 to Metal5 and TopMetal2. Run E3 gave a largest distance from N+ outside a well to a substrate tie of 8.8 um (cmfb) against 20 um, and a smallest space beside a wide line of 0.33 um on Metal1 (rule 0.22 um) and 0.40 um on Metal2 (rule 0.24 um). No block has a line in the 10 um class or on TopMetal2. The quad's redrawn LO bars left these figures as they were (run E7).

Three planted faults are patches that the sign-off applies to a copy: the quad's lo_n strap stopping at the lower row (`tests/faults/quad_lo_strap.patch`), which LVS must refuse, Miller capacitors sized a tenth of their area in the op-amp's schematic and drawing (`tests/faults/miller_size.patch`), which the TIA phase margin row must miss, and the op-amp's tail mirror in the bias block drawn 0.5 um wide instead of 4 um (`tests/faults/tail_mirror_width.patch`), which moves the model's figures and must fail the iip3 row. All three were caught in run E7, and the quadrature mode's fault below in the same run.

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
| `make iq-sim` | quadrature conversion bench at tt |
| `make quarter-crossing` | quadrature LO bench at tt (crossing of adjacent phases under switch turn-on, gap) |
| `make iq-seeds` | quadrature three-phase of the whole mixer at 5 seeds and three corners, about half an hour on 8 cores and 165 CPU-minutes (run QS2) |
| `make iq-mismatch` | I/Q path matching over 30 seeds at tt and slow_cold with each block group's share, and the LO crossing over 30 seeds at the two fast corners, about 65 minutes and 230 CPU-minutes with `MISMATCH_JOBS=4` |
| `make crossings` | each block's shortest bench of both modes at the crossings of the specification's ranges |
| `make rules` | LU.b and the wide-metal spacings on every drawn block |
| `make pictures` | PNG pictures of the drawn blocks into `doc/layout/` |
| `make curves RUN=NAME` | datasheet curves into `doc/datasheet/` from the finished run in `build/signoff/julquad` |
| `make test` | pytest, the rule measurement, then the whole sign-off |

## 5. Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, bias_iq, transconductor, quad, lo_buffer, lo_quarter, tia_opamp, cmfb |
| `spice/julquad.spice` | hand-written top level: the RF side (julquad_rf), the TIA (julquad_if) with Rf, Cf and its input capacitor, and the route loads |
| `spice/julquad_iq.spice` | hand-written top level of the quadrature mode: its RF side (julquad_iq_rf) and two julquad_if levels |
| `layout/` | Magic Tcl script of each drawn block, the op-amp's GDS fix, the picture script |
| `benches/` | ngspice benches, one per figure, with shared includes (`iq_*` for the quadrature mode), the model's block decks under `benches/model/` and `benches/model_iq/`, and the quadrature conversion's decks under `benches/iq/` |
| `julquad/` | Python: record fits, the three-phase routine, bench figures, the model and its block fits, the datasheet curves, the finger merge, the rule measurement |
| `signoff/` | sign-off configurations, the locked limits and the pending list, with `common/` holding the blocks' corners, `crossings/` the configurations of `make crossings` and `seeds/` that of `make iq-seeds` |
| `tests/` | pytest tests and the planted faults |
| `doc/` | datasheet with its curves, design review table, design failures, verification runs, pictures of the drawn blocks |

## 6. Model

The model (`julquad/model.py`) covers conversion gain, noise folding from 3 fLO and 5 fLO, and in-band third-order nonlinearity. The command bench `model` (`julquad/model_bench.py`) fits it at each corner from three block decks under `benches/model`: the switching function of the quad from its LO gate waveforms, the RF side's a1 and a3 as the current delivered through Cc into the held quad with the TIA in place, with the TIA's transimpedance and the RF side's noise at fLO, 3 fLO and 5 fLO, and the TIA alone at IF, with the running quad's resistance at its inputs and the full IF load, for its third-order term and its noise. It converts a 2.403 GHz tone to 3 MHz in the time domain and prints `gain_db`, `iip3_dbm`, `noise_nv` (an estimate from .noise) and `gain_error_db` against the three-phase conversion, which the same bench simulates. The datasheet's section 6 gives the equations and the fitted values.

## 7. Quadrature mode

The second top level, `julquad_iq` in `spice/julquad_iq.spice`, is the quadrature mixer of the low-IF radio. One transconductor and its coupling capacitors feed two quads on the same Cc nodes, an I quad and a Q quad, which four non-overlapping 25% LO phases switch in turn, so the RF current is never shared between the paths. Each quad feeds its own TIA, the `julquad_if` level of `julquad`. The quad, op-amp and CMFB are the drawn blocks of `julquad`, simulated from their merged extraction. The new leaf is the pulse generator `lo_quarter`, a NAND2 and one inverter, used four times. Its output drives the two switch gates of its phase through 1 pF, and 2.6 kohm returns each gate to a bias from a replica switch in `bias_iq`, so the gates ride about 0.3 V under the switch turn-on voltage at every corner. `bias_iq` is the bias block of `julquad` with legs for the second TIA and the gate bias, so `julquad` pays nothing for this mode.

```
                                   ph0 / ph180  ┌──────┐  Rf || Cf, Cin  ┌──────────┐
 rf_p ─┤├─[ inverter ]─┤├──┐   ┌───────────────┤ quad ├─────────────────┤ TIA, I   ├── if_i_p, if_i_n
                      Cc   ╞═══╡               └──────┘                 └──────────┘
 rf_n ─┤├─[ inverter ]─┤├──┘   │ ph270 / ph90  ┌──────┐                 ┌──────────┐
                               └───────────────┤ quad ├─────────────────┤ TIA, Q   ├── if_q_p, if_q_n
                                               └──────┘                 └──────────┘
 lo_i_p, lo_i_n, lo_q_p, lo_q_n ──[ lo_quarter x4 ]──┤├── gates, biased from a replica switch
 ibias ──[ bias_iq ]── transconductor, both TIAs, gate bias
```

The phases are ANDs of two LO inputs: ph0 = AND(lo_i_p, lo_q_n), ph90 = AND(lo_q_p, lo_i_p), ph180 = AND(lo_i_n, lo_q_p) and ph270 = AND(lo_q_n, lo_i_n). The first input rises to start the pulse and sits nearest the output in the NMOS stack of every cell, so the four phases have the same delay, and the pulse start passes only the stack and the output inverter. The second input falls to end the pulse through a strong pull-up, so each pulse ends before the next starts. With both I pins low every phase is low. The I quad takes ph0 on its direct switches and ph180 on its crossed ones, the Q quad ph270 and ph90, so a tone above the LO lands at a positive frequency of I + jQ.

The ports are those of `julquad` with two LO pairs and two IF pairs.

| Port | Direction | Level | Bench connection |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | 100 ohm differential source, no DC |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | in | 0 to vdd square waves, Q lagging I by 90 deg | 50 ohm each, 30 ps edges |
| if_i_p, if_i_n, if_q_p, if_q_n | out | common mode about 0.6 V | 10 kohm in parallel with 2 pF each to vss |
| ibias | in | about 0.57 V | 20 uA from a source at vdd |
| vdd, vss | supply | 1.08 to 1.32 V | |

The rows of this mode are the project's own, in `signoff/julquad_iq.toml` of kind models. The table gives each at the three corners from run Q8, `signoff run signoff/julquad_iq.toml` of commit 5d2b96b, which met all 14 rows, and the whole mixer's seeds from run QS2 (`make iq-seeds`). Run E7, CI on a clean clone, ended in SIGNOFF PASS for this mode with the same figures. The configured view simulates the quad, op-amp and CMFB from their merged extraction and the transconductor, bias block and pulse generators from their schematics, which signoff labels as the schematic.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| Gain of the I path at 3 MHz (dB) | at least 18 | 23.19 | 23.27 | 22.32 | iq_conversion |
| Gain of the Q path at 3 MHz (dB) | at least 18 | 23.19 | 23.27 | 22.32 | iq_conversion |
| Image rejection, nominal (dB) | at least 30 | 75.8 | 68.3 | 87.1 | iq_conversion |
| Image rejection, model, worst of 5 seeds (dB) | at least 30 | 44.0 | 43.4 | 43.8 | iq_model |
| Image rejection, whole mixer, worst of the same seeds (dB) | printed | 43.9 | 42.7 | 44.2 | make iq-seeds |
| 2.403 GHz tone to +3 MHz, lower path (dB) | at least 18 | 23.19 | not run | not run | iq_tone |
| Same tone at -3 MHz under +3 MHz (dB) | at least 30 | 93.5 | not run | not run | iq_tone |
| LO phases crossing under switch turn-on (mV) | at least 50 | 135.5 | 189.5 | 136.8 | quarter_crossing |
| Supply current (mA) | at most 9 | 7.77 | not run | not run | iq_current |
| TIA loop phase margin, both TIAs (deg) | at least 55 | 104.0 | 90.7 | 100.5 | iq_loop |
| CMFB loop phase margin, both TIAs (deg) | at least 50 | 81.8 | 88.3 | 76.5 | iq_loop |
| Start-up, input common mode against vref (mV) | at most 20 | 3.41 | 9.59 | 1.78 | iq_startup |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | 0.0009 | 0.0004 | iq_startup |
| Differential IF offset, LO held, worst seed (mV) | at most 25 | 6.94 | 7.93 | 5.92 | iq_offset |
| Differential IF offset, LO running, no RF, larger path (mV) | at most 25 | 0.23 | 0.13 | 0.30 | iq_conversion |
| LO leakage at the RF pins (dBm), stretch | at most -60 | -115.2 | -114.7 | -115.7 | iq_leakage |

The LO takes 2.22 mA of the 7.77 mA at tt. The image rejection is met over mismatch at every corner. Its error came mostly from the pulse generators, whose start edge passed a NOR2's PMOS stack and two inverters. Over 30 seeds of `make iq-mismatch` the two paths differed by 3.12% rms in complex gain at slow_cold with that generator (run MM1) and differ by 1.24% with the NAND2 and one inverter (run MM2), whose pulse starts through an NMOS stack and the output inverter (`doc/verification.rst`, section 12.5, and failure note 9.8).

With the LO held, every AC-coupled gate rests at its bias, under turn-on, so no quad conducts. The held benches of this mode therefore drive the TIA inputs, and the running RF side stands in as its 2x2 admittance, which a replica of the RF side measures with its TIA inputs held and its LO running (`benches/iq_admittance.inc`). Because each Cc node visits I+, Q-, I-, Q+ in turn, the matrix turns with the ring, about 0.70 + j0.53 mS in complex form at tt.

The conversion bench `iq_conversion` (`julquad/iq_conversion.py`) runs the three-phase transient of the whole mixer once a corner and gives each path's gain at 3 MHz, the gain ratio g, the phase error and the image rejection, the lower of 10 log((1 + 2g cos phi + g^2)/(1 - 2g cos phi + g^2)) and the reading of an equal tone below the LO. The image rejection over mismatch comes from the model of this mode, `iq_model` (`julquad/iq_model.py`), composed at each seed from two short decks: the short-circuit currents of both quads from the RF side alone into TIA inputs clamped at the TIA pair's common mode, with the LO running, and the TIA pair with the running admittance at its inputs at the wanted and the image IF. Both decks place the devices of `julquad_iq` in the same order as the whole-mixer benches, so every device draws the same mismatch. The iq_running_offset row takes the offset term that the three-phase fit of `iq_conversion` solves for. `make iq-seeds` runs the whole-mixer three-phase at the same seeds, and `make iq-mismatch` runs the model's decks over 30 seeds with each block group's mismatch alone and all together.

The planted fault of this mode is the ph180 generator fed from lo_q_p instead of lo_q_n (`tests/faults/quarter_wrong_input.patch`), which the LO crossing row must miss.
