# julquad

julquad is a 2.4 GHz current-mode receive mixer for the low-IF Bluetooth LE radio of a wearable patch chip, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It converts the differential LNA output to a differential IF of 0.5 to 3 MHz and runs on 1.08 to 1.32 V from -10 to 70 C.

A second top level, `julquad_iq`, is the quadrature mixer of the same radio, with I and Q outputs from one transconductor and a 25% LO (section 7).

A pseudo-differential pair of split-gate CMOS inverters turns the RF voltage into a current. Each inverter's NMOS current is mirrored from the 20 uA reference and its PMOS gate is self-biased from its own output, so the current and gm hold at 1.08 V in the slow corner. MIM capacitors couple the current into a passive NMOS double-balanced quad, switched by CMOS inverter LO buffers. The buffers drive the switch gates through 0.22 pF, and 6.9 kohm returns the gates to the level of a replica switch in the bias block, so the two LO phases cross 66 to 125 mV above the switch turn-on voltage at every corner and crossing, and the overlap of the phases stays as short at fast_hot as at tt. The quad feeds the virtual grounds of a fully differential two-stage Miller TIA with Rf and Cf feedback. A continuous-time CMFB holds the TIA inputs, and with them the quad, at 0.3 V, and level-shift sinks at the TIA inputs lift the outputs to about 0.6 V.

```
                Cin (two a side)     Cc                          Rf || Cf
 rf_p ──┤├──[ inverter ]──┤├──┐   ┌──────────────┐   ┌───────────┬──────── if_p
                              ╞═══╡ switch quad  ╞═══╡ tia_opamp │
 rf_n ──┤├──[ inverter ]──┤├──┘   └──────────────┘   └───────────┴──────── if_n
                                     ▲        ▲          ▲   sinks at the inputs
 lo_p ──[ lo_buffer ]──┤├────────────┘        │        [cmfb] senses the inputs
 lo_n ──[ lo_buffer ]──┤├─────────────────────┘
                          gates returned to a replica switch's level
 ibias ──[ bias ]── inverter NMOS, op-amp, sinks, CMFB, 0.3 V reference
```

## 1. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification on the views that the sign-off judges at each corner, with the runs that made them, and the main curves. The table below gives the worst corner of each row from run E10, `.ci/run` on a clean clone of commit acc596e with an empty HOME, whose `signoff run signoff/julquad.toml` ended in SIGNOFF PASS. The extracted view simulates the drawn quad, LO buffers, TIA op-amp and CMFB from their extraction with parallel fingers merged, and the transconductor and bias block from their schematics. The model is fitted from block simulations of that view at the same corner.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Conversion gain at 3 MHz IF (dB) | at least 18 | 24.92 | fast_hot | extracted |
| Direct 2.403 GHz tone to 3 MHz (dB) | at least 18 | 25.70 | tt only | extracted |
| IF response, 3 MHz against 1 MHz (dB) | within 1.5 | -0.52 | slow_cold | extracted |
| Supply rejection at 1 MHz, worst seed (dB) | at least 34 | 86.88 | slow_cold | extracted |
| Differential IF offset, worst seed (mV) | at most 25 | 4.32 | slow_cold | extracted |
| TIA loop phase margin (deg) | at least 55 | 64.53 | fast_hot | extracted |
| CMFB loop phase margin (deg) | at least 50 | 62.09 | fast_hot | extracted |
| Start-up, input common mode against vref (mV) | at most 20 | 7.89 | slow_cold | extracted |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | slow_cold | extracted |
| Supply current (mA) | at most 7 | 4.79 | tt only | extracted |
| In-band IIP3 (dBm) | at least -10 | -0.31 | slow_cold | model |
| Model against transistors, conversion gain (dB) | at most 1 | 0.68 | slow_cold | model |
| Input noise at 1 MHz (nV/rtHz), stretch | at most 4 | 2.92 | fast_hot | model |
| LO leakage at the RF pins (dBm), stretch | at most -60 | -120.52 | fast_hot | extracted |
| LO crossing above switch turn-on (mV), own row | at least 50 | 66.01 | slow_cold | extracted |
| Highest switch gate voltage (mV), own row | at most 1500 | 1357.7 | slow_cold | extracted |

Every row is met, the input noise included. The noise row follows the quadrature receiver, whose complex filter removes the image band, so each LO harmonic folds one sideband. `julquad` used alone as a real path folds both, and its input noise is then 3.26, 3.14 and 3.54 nV/rtHz at tt, slow_cold and fast_hot (same run, `noise_lone_path_nv`). The LO crossing tracks the switch turn-on because the switch gates are AC-coupled and biased from a replica switch. Section 14 of `doc/verification.rst` gives the crossing at the six corners of the specification's ranges, where the highest gate voltage is 1460.5 mV at ss, 1.32 V and -10 C.

The in-band 1 dB compression point of a single tone at a 3 MHz IF is -16.9, -18.6 and -16.6 dBm at tt, slow_cold and fast_hot (run C2, `make compression`), and an interferer 3 MHz above a small 1 MHz IF tone costs that tone 1 dB at -19.0, -20.2 and -18.9 dBm. An LNA of about 20 dB brings the interferer of the radio's selectivity test to the mixer at about -20 dBm, where `julquad` loses 1 dB at slow_cold and the quadrature mode of section 7 less than 0.2 dB. The whole-mixer two-tone of `make two-tone` (run T1 of the verification runs, on the design of commit 63f2388, before the LO drive and the op-amp's first stage changed) gave a worst intercept of -4.11 dBm at fast_hot, within 1.35 dB of that design's model at tt and fast_hot.

Run E10 ended in SIGNOFF PASS for `julquad`, `julquad_iq` and the four drawn blocks. `signoff/pending`, which CI prints, holds one item: the quadrature mode's pulse generator and bias block are schematics, to be drawn with the transconductor and the assembled mixers. Run E11, the same on a clean clone of commit acc596e on an otherwise idle machine, took 18.9 minutes of wall time on 8 cores and 96.3 CPU-minutes, against a budget of 100. Run E12, the same on commit b5d6b08, whose Python only shares two readers between modules, gave every figure of E11 and printed 100.5 CPU-minutes in 18.9 minutes on the same idle machine, so the spread between runs of about 4% leaves the budget with no margin. Section 13 of `doc/verification.rst` gives the largest shares.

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

The quad, both LO buffers, the TIA op-amp and the CMFB are drawn by one Magic Tcl script each under `layout/`, with the kit's device generators placed and wired by coordinates. Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, with zero DRC errors, an LVS match and one row on the block alone, all met in run E10. The table gives their size and device counts. Magic extracts one transistor per finger. The mixer is simulated from the project's merge of that netlist (`julquad/merge.py`), which keeps each finger's width and junctions and counts each group of shorted dummies as a device.

| Block | Size (um) | Schematic MOS | Magic MOS | Merged MOS | LO to in_p, in_n (fF) | Own row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| quad | 20.8 x 8.2 | 4 | 64 | 4 | lo_p 1.623, 1.635; lo_n 1.641, 1.626 | switch Ron (ohm) | at most 100 | 40.4 | 83.2 | 29.4 |
| lo_buffer | 11.9 x 9.5 | 6 | 22 | 6 | no RF input | crossing less the coupled gates' mean (mV) | within 40 | -1.01 | -2.22 | 19.51 |
| tia_opamp | 200.7 x 169.9 | 13 | 422 | 17 | no LO input | open-loop DC gain with its load (dB) | at least 40 | 52.2 | 52.8 | 50.8 |
| cmfb | 68.0 x 57.4 | 11 | 92 | 13 | no LO input | pull-up current per volt of input common mode (mS) | at least 3.2 | 8.47 | 8.82 | 7.99 |

The quad's two rows swap their LO bars, so each LO line runs beside both RF inputs. Its extraction couples lo_p to in_p by 1.623 fF and to in_n by 1.635 fF, and lo_n to in_p by 1.641 fF and to in_n by 1.626 fF (`make all` at commit a409db2, and the same in run E10), so the LO reaches the Cc nodes almost purely as common mode and neither mode mixes it to a running offset of more than 0.3 mV (failure note 7.3).

The LO buffer is three inverters of equal rise and fall, and its own row holds the crossing of the two phases at the AC-coupled gates within 40 mV of the gates' mean, with the gates returned to a bench bias 100 mV above switch turn-on, because the gate bias sets the crossing once the buffers are balanced. Every MOS of the op-amp is drawn with fingers of at most 10 um, the range in which the kit's models are stated, and its schematic has the same fingers (failure note 7.4). The input pair, the first-stage loads and the sinks of the op-amp, and the sense and reference pairs of the CMFB are common-centroid arrays with dummies at their ends. The quad is two rows of interleaved fingers shifted by two fingers, so the four switches share one centroid, and each LO phase and each output sees the same wiring. The mirrors are interdigitated. Pictures of the blocks are in `doc/layout/`, made by `make pictures` (`layout/snapshot.py`) from the GDS files.

The project measures two of the kit's rules itself on every drawn block in `make test` (`julquad/rules.py`): every N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the wide-metal spacings of Metal1 to Metal5 and TopMetal2. Run E10 gave a largest distance from N+ outside a well to a substrate tie of 13.2 um (tia_opamp) against 20 um, and a smallest space beside a wide line of 0.42 um on Metal1 (lo_buffer, rule 0.22 um) and 0.40 um on Metal2 (cmfb, rule 0.24 um). No block has a line in the 10 um class or on TopMetal2.

Three planted faults are patches that the sign-off applies to a copy: the quad's lo_n strap stopping at the lower row (`tests/faults/quad_lo_strap.patch`), which LVS must refuse, Miller capacitors sized a tenth of their area in the op-amp's schematic and drawing (`tests/faults/miller_size.patch`), which the TIA phase margin row must miss, and the op-amp's tail mirror in the bias block drawn 0.5 um wide instead of 4 um (`tests/faults/tail_mirror_width.patch`), which moves the model's figures and must fail the iip3 row. All three were caught in run E10, and the quadrature mode's fault below in the same run.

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
| `make lo-crossing` | LO bench at tt (phase crossing less switch turn-on, gate range) |
| `make two-tone` | whole-mixer two-tone at the three corners and two levels, about 20 minutes |
| `make compression` | single-tone 1 dB compression at a 3 MHz IF and desensitisation by an interferer 3 MHz above a 1 MHz IF tone, both modes at the three corners, about 13 CPU-hours and under two hours on 8 cores (run C2) |
| `make iq-sim` | quadrature conversion bench at tt |
| `make quarter-crossing` | quadrature LO bench at tt (crossing of adjacent phases under switch turn-on, gap) |
| `make iq-seeds` | quadrature three-phase of the whole mixer at 5 seeds and three corners, about half an hour on 8 cores and 165 CPU-minutes (run QS2) |
| `make iq-mismatch` | I/Q path matching over 30 seeds at tt and slow_cold with each block group's share, and the LO crossing over 30 seeds at the two fast corners, about 65 minutes and 230 CPU-minutes with `MISMATCH_JOBS=4` |
| `make crossings` | each block's shortest bench of both modes at the crossings of the specification's ranges |
| `make rules` | LU.b and the wide-metal spacings on every drawn block |
| `make pictures` | PNG pictures of the drawn blocks into `doc/layout/` |
| `make curves RUN=NAME` | datasheet curves into `doc/datasheet/` from the finished run in `build/signoff/julquad` |
| `make iq-curves RUN=NAME` | the quadrature mode's curves and both modes' compression into `doc/datasheet/`, from the finished run in `build/signoff/julquad_iq` and `make compression` |
| `make test` | pytest, the rule measurement, then the whole sign-off |

## 5. Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, bias_iq, transconductor, quad, lo_buffer, lo_quarter, tia_opamp, cmfb |
| `spice/julquad.spice` | hand-written top level: the LO drive (julquad_lo) with the gate coupling and bias returns, the RF side (julquad_rf), the TIA (julquad_if) with Rf, Cf and its input capacitor, and the route loads |
| `spice/julquad_iq.spice` | hand-written top level of the quadrature mode: its RF side (julquad_iq_rf) and two julquad_if levels |
| `layout/` | Magic Tcl script of each drawn block, the op-amp's GDS fix, the picture script |
| `benches/` | ngspice benches, one per figure, with shared includes (`iq_*` for the quadrature mode), the model's block decks under `benches/model/` and `benches/model_iq/`, the quadrature conversion's decks under `benches/iq/` and the compression decks under `benches/compression/` |
| `julquad/` | Python: record fits, the three-phase routine, bench figures, the models of both modes and their block fits, the compression benches, the datasheet curves, the finger merge, the rule measurement |
| `signoff/` | sign-off configurations, the locked limits and the pending list, with `common/` holding the blocks' corners, `crossings/` the configurations of `make crossings` and `seeds/` that of `make iq-seeds` |
| `tests/` | pytest tests and the planted faults |
| `doc/` | datasheet with its curves, design review table, design failures, verification runs, pictures of the drawn blocks |

## 6. Model

The model (`julquad/model.py`) covers conversion gain, noise folding from 3 fLO and 5 fLO, and in-band third-order nonlinearity. The command bench `model` (`julquad/model_bench.py`) fits it at each corner from three block decks under `benches/model`: the switching function of the quad from its LO gate waveforms, the RF side's a1 and a3 as the current delivered through Cc into the held quad with the TIA in place, with the TIA's transimpedance and the RF side's noise at fLO, 3 fLO and 5 fLO, and the TIA alone at IF, with the running quad's resistance at its inputs and the full IF load, for its third-order term and its noise. It converts a 2.403 GHz tone to 3 MHz in the time domain and prints `gain_db`, `iip3_dbm`, `noise_nv` (an estimate from .noise, one sideband at each LO harmonic as in the quadrature receiver), `noise_lone_path_nv` (both sidebands, as for a lone real path) and `gain_error_db` against the three-phase conversion, which the same bench simulates. The datasheet's section 6 gives the equations and the fitted values.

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

The rows of this mode are the project's own, in `signoff/julquad_iq.toml` of kind models. The table gives each at the three corners from run E10, whose `signoff run signoff/julquad_iq.toml` met every row and ended in SIGNOFF PASS. The configured view simulates the quad, op-amp and CMFB from their merged extraction and the transconductor, bias block and pulse generators from their schematics, which signoff labels as the schematic.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| Gain of the I path at 3 MHz (dB) | at least 18 | 23.38 | 23.44 | 22.56 | iq_conversion |
| Gain of the Q path at 3 MHz (dB) | at least 18 | 23.38 | 23.43 | 22.56 | iq_conversion |
| Model less transistors, gain, larger path (dB) | at most 1 | 0.08 | 0.43 | 0.01 | iq_conversion |
| In-band IIP3 of each path, lower (dBm) | at least -10 | 6.52 | 3.85 | 6.56 | iq_conversion, model |
| Input noise at 1 MHz, complex output (nV/rtHz), stretch | at most 4 | 2.45 | 2.29 | 2.68 | iq_conversion, model |
| Image rejection, nominal (dB) | at least 30 | 78.7 | 70.6 | 90.3 | iq_conversion |
| Image rejection, model, worst of 5 seeds (dB) | at least 30 | 42.6 | 38.5 | 44.3 | iq_model |
| 2.403 GHz tone to +3 MHz, lower path (dB) | at least 18 | 23.37 | not run | not run | iq_tone |
| Same tone at -3 MHz under +3 MHz (dB) | at least 30 | 96.4 | not run | not run | iq_tone |
| LO phases crossing under switch turn-on (mV) | at least 50 | 135.5 | 189.5 | 136.8 | quarter_crossing |
| Supply current (mA) | at most 9 | 7.78 | not run | not run | iq_current |
| TIA loop phase margin, both TIAs (deg) | at least 55 | 83.1 | 70.4 | 81.9 | iq_loop |
| CMFB loop phase margin, both TIAs (deg) | at least 50 | 84.9 | 89.4 | 80.5 | iq_loop |
| Start-up, input common mode against vref (mV) | at most 20 | 0.87 | 7.89 | 5.45 | iq_startup |
| Start-up, transconductor outputs (mV) | at most 20 | 0.0004 | 0.0009 | 0.0004 | iq_startup |
| Differential IF offset, LO held, worst seed (mV) | at most 25 | 5.27 | 5.95 | 4.61 | iq_offset |
| Differential IF offset, LO running, no RF, larger path (mV) | at most 25 | 0.24 | 0.16 | 0.28 | iq_conversion |
| LO leakage at the RF pins (dBm), stretch | at most -60 | -115.4 | -114.8 | -115.9 | iq_leakage |

The image rejection is met over mismatch at every corner. The five seeds draw their mismatch in netlist order, so the op-amp's new devices moved every later draw, and the worst seed at slow_cold reads 38.5 dB where the op-amp of run Q8 gave 43.4 dB. The rms error over 30 seeds judges a change of this kind: with the earlier op-amp the two paths differed by 3.12% rms in complex gain at slow_cold with the NOR2 pulse generator of the first landing (run MM1) and by 1.24% with the NAND2 and one inverter (run MM2), whose pulse starts through an NMOS stack and the output inverter (`doc/verification.rst`, section 12.5, and failure note 9.8). Neither `make iq-mismatch` nor `make iq-seeds` was repeated with the new op-amp.

The model of this mode takes the four switching functions from the gate waveforms of the three-phase record, a1 and a3 from the RF side with one phase held, and each TIA's transfer and noise with the running 2x2 admittance at its inputs. Its noise counts the sidebands that land at +1 MHz of I + jQ, the ones that the complex filter after the mixer keeps: fLO + fIF, 3 fLO - fIF and 5 fLO + fIF. Read as a lone real path, as for `julquad`, each path's input noise is 2.91, 2.72 and 3.20 nV/rtHz at tt, slow_cold and fast_hot.

With the LO held, every AC-coupled gate rests at its bias, under turn-on, so no quad conducts. The held benches of this mode therefore drive the TIA inputs, and the running RF side stands in as its 2x2 admittance, which a replica of the RF side measures with its TIA inputs held and its LO running (`benches/iq_admittance.inc`). Because each Cc node visits I+, Q-, I-, Q+ in turn, the matrix turns with the ring, about 0.70 + j0.53 mS in complex form at tt.

The conversion bench `iq_conversion` (`julquad/iq_conversion.py`) runs the three-phase transient of the whole mixer once a corner, fits the model of the mode (`julquad/iq_gain.py`, `julquad/iq_blocks.py`) from three short block decks under `benches/model_iq`, and gives each path's gain at 3 MHz on transistors and from the model, each path's in-band intercept and the input noise of the complex output, the gain ratio g, the phase error and the image rejection, the lower of 10 log((1 + 2g cos phi + g^2)/(1 - 2g cos phi + g^2)) and the reading of an equal tone below the LO. The image rejection over mismatch comes from the model of this mode, `iq_model` (`julquad/iq_model.py`), composed at each seed from two short decks: the short-circuit currents of both quads from the RF side alone into TIA inputs clamped at the TIA pair's common mode, with the LO running, and the TIA pair with the running admittance at its inputs at the wanted and the image IF. Both decks place the devices of `julquad_iq` in the same order as the whole-mixer benches, so every device draws the same mismatch. The iq_running_offset row takes the offset term that the three-phase fit of `iq_conversion` solves for. `make iq-seeds` runs the whole-mixer three-phase at the same seeds, and `make iq-mismatch` runs the model's decks over 30 seeds with each block group's mismatch alone and all together.

Each path of the quadrature mode keeps at least 22.5 dB of gain at every corner, and its single-tone 1 dB compression point at a 3 MHz IF is -14.6, -15.2 and -14.3 dBm at tt, slow_cold and fast_hot, above the -20 dBm that the mode is held to, so its Rf and output swing are those of `julquad`. An interferer 3 MHz above a small 1 MHz IF tone costs that tone 1 dB at -16.8, -17.0 and -16.7 dBm (run C2, `make compression`, the lower path).

The planted fault of this mode is the ph180 generator fed from lo_q_p instead of lo_q_n (`tests/faults/quarter_wrong_input.patch`), which the LO crossing row must miss.
