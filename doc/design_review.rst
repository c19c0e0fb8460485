.. ===========================================================================
.. design_review.rst  findings of the plan reviews and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before design work by reviewers who had no part
in it. They worked concrete cases by hand and reported only faults they could
show. The first landed circuit was reviewed the same way, with simulations
of its own, which gave the findings R2 to R7, and so was the signed-off
mixer, which gave R8 to R11. The plan of the quadrature mode was reviewed by
one more reviewer, which gave Q1 to Q5, the landed quadrature mode the same
way, which gave R12 to R14, and the plan for its image rejection and the
cost of verification once more, which gave M1 to M6. The table below gives each
finding with its failing case, its severity, the fix taken and the test or
run that covers it. Serious findings carry an S.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tied-gate inverter's current and gm follow vdd - VTN - abs(VTP). At
       slow_cold the overdrive sum falls to about 0.15 V, gm falls from 12 to
       about 5 mS and conversion gain to about 16.5 dB.
     - serious
     - Split gates, each with its own Cin. The NMOS gate is mirrored from the
       reference through a large rppd and the PMOS gate is self-biased from
       the output through Rb.
     - gm_block bench (gm and current per side), conversion_gain at
       slow_cold, startup_gm, supply_current
   * - S2
     - The model's RF-side transconductance from a short-circuit sweep misses
       the current lost to the inverter's own output and the Cin division,
       0.9 to 2.3 dB against a 1 dB agreement limit.
     - serious
     - a1 and a3 are the current delivered through Cc into the held quad with
       the TIA input capacitor in place, against the RF pin voltage.
     - model_agreement at every corner (0.06 to 0.26 dB in runs M1 and
       E3), and the RF-side fit's unit test with a known output impedance
       and switch resistance (``tests/test_rf_side.py``)
   * - S3
     - With the output common mode at vdd/2 and fixed sinks, the TIA input
       sits near 0.21 V at slow_cold. A start-up overshoot can cut the PMOS
       pair off and pin the outputs at vdd, where the offset bench reads
       nearly zero.
     - serious
     - The CMFB senses the TIA inputs and holds them at a 0.3 V reference
       through the second-stage pull-ups, and its whole current turns the
       pull-ups down when its sense devices are cut off. Every held-LO bench
       range-checks the tail current and both common modes.
     - startup bench (10 ns and 1 us ramps, outputs started at vdd, 100 mV
       common-mode kick), range checks in the held-LO benches
   * - 4
     - Held-LO benches see a high source impedance, while the running quad
       shunts each TIA input with about 1 kohm. The op-amp's noise and offset
       gain is then 4 to 9, and the rising TIA input impedance costs 0.5 to
       0.9 dB at 3 MHz.
     - moderate
     - Held-LO AC benches drive the Cc nodes through the switched-capacitor
       resistance, and the current bench prints the running offset.
     - if_response and conversion benches, tone_gain against conversion_gain
       at tt
   * - 5
     - The switch turn-on voltage is 64 to 81% of vdd over corners, so a
       buffer skew set at tt leaves every switch off for part of each edge at
       slow_cold.
     - moderate
     - The LO phases cross at least 50 mV above the switch turn-on voltage at
       every corner and crossing.
     - lo_crossing bench (crossing less turn-on voltage)
   * - 6
     - The noise budget left out the op-amp's running noise gain, which makes
       its share about 2 nV/rtHz and the total up to 4.7 nV/rtHz.
     - moderate
     - Input devices of at least 4 mS each and a 3.0 nV/rtHz budget with the
       op-amp at its running gain.
     - input_noise from the model at every corner: 3.52, 2.86 and
       5.10 nV/rtHz in runs M1 and E3, so the stretch limit is missed at
       fast_hot, where the LO overlap raises the noise gain (failure notes
       8.1 to 8.4, pending list)
   * - 7
     - At a 0.21 V input common mode the level-shift sinks needed gm/ID near
       12, which gave about 5 mV of offset sigma.
     - moderate
     - The input common mode is held at 0.3 V and the sinks have WL of
       80 um2 or more.
     - if_offset over its seeds
   * - 8
     - The RF pins see about 0.86 of the source voltage, so a gain divided by
       the source amplitude reads 1.3 dB low.
     - moderate
     - The three-phase routine fits the RF pin amplitude over the same LO
       periods and divides by it.
     - routine test with a known pin-to-source ratio, the conversion bench's
       printed pin_to_source
   * - 9
     - Planted faults rerun rows at every corner, so CI could take 22 to
       60 minutes on 8 cores.
     - minor
     - Circuit faults aim at benches that take seconds, and the conversion
       runs as one transient with the RF phase stepped twice.
     - wall time of the CI run
   * - R1
     - The TIA's third-order term taken from a static transfer sweep sees the
       op-amp's DC loop gain (about 500), while in band at 3 MHz the loop gain
       with the running noise gain is near 5. The sweep then overstates the
       TIA's IIP3 by about 20 dB, and the model could pass at -7 dBm where the
       circuit gives about -13 dBm.
     - serious
     - The model fits the TIA's third-order term from a two-tone transient of
       the TIA alone, with IM3 products near 3 MHz, the running quad's
       equivalent resistance at its inputs and the full IF load, at each
       corner.
     - iip3 from the model at every corner, worst -2.82 dBm at fast_hot
       in runs M1 and E3, with the TIA's term fitted at IM3 products from
       0.5 to 3 MHz
   * - R2
     - Magic extracts one transistor a finger and the extraction is
       simulated as it is. The core drawn with the schematic's fingers
       (about 800 transistors against 62) ran the leakage transient in
       8 min 21 s instead of 37 s, so the conversion and supply runs would
       take hours.
     - serious
     - The top level simulates each drawn block from the project's own
       extraction: Magic's netlist with the parallel fingers of each device
       merged into one device of the summed width, with one finger per
       merged transistor and the summed junctions (``julquad.merge``). The
       blocks that work at IF are drawn with few wide fingers.
     - extracted device count of each block (README and verification
       runs), CI wall time on a clean clone
   * - R3
     - A whole-mixer two-tone at fast_hot gave an intercept near -11 dBm.
       The in-band loop gain of the TIA is about 5 and its second stage ran
       at 175 uA against about 130 uA of peak signal current a side.
     - serious
     - Block runs put the cause in the TIA's second stage (failure note
       6.1). The drivers now run at twice the current, with wider pull-ups
       and a shorter nulling resistor that keeps both loop margins.
     - ``make two-tone`` at three corners with the IM3 slope printed,
       worst intercept -4.11 dBm at fast_hot (run T1 of the verification
       runs), and the model's iip3 row at every corner
   * - R4
     - Each of the 15 supply runs repeats the whole three-phase transient
       with the quad replica held in it, 83% of the CI run.
     - moderate
     - The first phase step starts at 30 ns instead of 150 ns, since the
       first window settles from the operating point as the later ones do
       from their steps (the gain moved by 0.01 dB or less). The windows
       and the held quad replica stay, since the windows are settled only
       to 0.02 dB. The block configurations run beside the mixer's, and
       the drawn blocks simulate merged (R2).
     - CI wall time on a clean clone, at most 30 minutes (15.0 minutes in
       run E1 of the verification runs, 24.8 minutes in run E3 with the
       model and its fault)
   * - R5
     - With ff transistors, wcs passives, 1.08 V and 70 C the IF response
       at 3 MHz is -1.00 dB against 1 MHz, 0.5 dB from the limit before
       extraction.
     - moderate
     - None needed. The crossings are a project run.
     - ``make crossings`` (verification runs), if_flatness on the
       extracted core
   * - R6
     - The range checks read the op-amp tail current from the schematic
       device, which an extracted op-amp renames, and every held-LO bench
       then stops.
     - minor
     - The checks read the tail node voltage, labelled in the drawn
       op-amp: with the input pair cut off it rises to vdd.
     - every held-LO bench on the extracted core
   * - R7
     - The current bench said the 20 uA reference is not counted, while
       its source hangs from vdd and is counted.
     - minor
     - The comment now says that the figure includes it.
     - the current bench as read
   * - R8
     - The intercept is a small-signal figure. At -21.4 dBm a tone the
       gain is compressed by 1.1 dB at tt and 1.9 dB at slow_cold, and an
       adjacent-channel interferer reaches the mixer near -20 dBm, yet no
       compression point is stated.
     - serious
     - ``make compression`` measures the single-tone 1 dB point at a 3 MHz
       IF and the interferer level 3 MHz above a 1 MHz IF tone that costs it
       1 dB, in both modes at three corners. The quadrature mode keeps its
       Rf, because its 1 dB point lies above -20 dBm at every corner.
     - ``make compression`` (run C2 of the verification runs), the
       datasheet's compression table and curves
   * - R9
     - The first noise attempt and a crossing that tracks turn-on were left
       unused, so input_noise stays at 5.10 nV/rtHz at fast_hot.
     - moderate
     - julquad's gates are AC-coupled from balanced buffers and return to a
       replica switch's level, so the phases cross 66 to 125 mV above
       turn-on at every corner (failure note 3.3). The first-stage loads are
       80 um by 2 um, with drivers of the same length and bypass capacitors
       across the sense resistors (notes 4.5 to 4.8).
     - input_noise at every corner (met), lo_crossing_margin and lo_gate_max
       at every corner and at the crossings, the loop and startup rows
   * - R10
     - The noise estimate counts one sideband per harmonic, as the
       quadrature receiver sees it, while julquad alone is a real path.
     - minor
     - The model prints the lone path's figure (noise_lone_path_nv) beside
       the quadrature convention, and the datasheet gives both.
     - the model bench at every corner, the datasheet's noise table
   * - R11
     - The drawn op-amp's input fingers are 15 um wide against the model's
       10 um, so the extracted view differs from the schematic by a model
       artefact.
     - moderate
     - Every MOS of the op-amp is drawn with fingers of at most 10 um, and
       the schematic has the same fingers (failure note 7.4).
     - the merged netlist's finger widths in the drawn-blocks table, the
       tia_opamp configuration
   * - Q1
     - Rail-to-rail 25% pulses that never overlap at fast_hot leave every
       switch off for 15 to 20% of the period at slow_cold.
     - serious
     - The crossing is a row and the gap is printed. The gap cost 14 dB of
       gain at slow_cold with rail-to-rail pulses (failure note 9.2), so the
       gates are AC-coupled and biased from a replica switch.
     - quarter_crossing_margin at every corner and at the crossings, the
       gap printed beside it, iq_gain_i and iq_gain_q at slow_cold
   * - Q2
     - The supply budget undercounted the LO: four phases take about
       3.1 mA.
     - moderate
     - LO budget 3.3 mA and 8.6 mA in all, measured on the first cut before
       anything else of the mode was sized. The gap was closed by the gate
       bias, not by stronger drivers.
     - iq_supply_current at tt, with lo_share_ma printed (2.56 mA on the
       first cut)
   * - Q3
     - Image rejection over mismatch from the whole mixer would take CI past
       45 minutes.
     - serious
     - The whole-mixer three-phase runs once a corner. The seeds run on the
       model of the mode, composed from two short decks, the RF side alone
       into clamps and the TIA pair, each with the bias and the RF side
       placed first as in julquad_iq, so every device draws the same
       mismatch as in the whole mixer.
     - iq_model_image_rejection (5 seeds, three corners), ``make iq-seeds``
       beside it, the CI wall time
   * - Q4
     - The plan's test of the image sign was inverted.
     - moderate
     - The convention is where the wanted channel lands: a tone above the
       LO comes out at +fIF of I + jQ. The Q quad takes ph270 on its direct
       switches, so with the RF phase stepped by +120 deg a correct record
       gives theta_Q - theta_I = -90 deg. The plan's +90 deg holds for the
       other Q wiring, whose tone lands at -fIF of I + jQ.
     - the routine's tests (``tests/test_quadrature.py``), the iq_tone row
       at tt
   * - Q5
     - Each TIA's running source is a 2x2 admittance whose cross term is
       about as large as its own term, which a one-pair replica misses.
     - moderate
     - A replica of the quadrature RF side measures the matrix, and the held
       benches and the model put it at the TIA inputs, in the transfer and in
       the op-amp's noise gain.
     - iq_tone against the three-phase gain times the held ratio at tt
       (within 0.5 dB on both paths), iq_model_gain_error and iq_input_noise
       at every corner, the model's tests of a hand-computed cross
       admittance
   * - R12
     - The model's image rejection over five seeds misses 30 dB at
       slow_cold (28.4 dB, seed 1), and the three attempts stayed on one
       sizing curve, judged by a proxy outside the project.
     - serious
     - A matching bench of the mode over 30 seeds, split by block group
       as variance shares (``make iq-mismatch``). The pulse generators held
       about three quarters of the variance at both corners, so the pulse
       start now passes a NAND2 and one inverter instead of a NOR2 and two
       inverters (failure note 9.8).
     - ``make iq-mismatch`` before and after (runs MM1 and MM2),
       iq_model_image_rejection met at every corner with five seeds (run
       Q8), ``make iq-seeds`` at the same seeds (run QS2)
   * - R13
     - With the LO running and no RF, the Q output sits 9.73 mV off zero
       at tt, from the drawn quad's unequal LO-to-input capacitances; no
       row sees it.
     - moderate
     - The quad's two rows swap their LO bars, so each LO line couples
       equally to both inputs (failure note 7.3).
     - iq_running_offset at every corner from the quadrature three-phase
       fit (run Q8), the fifteen seeds of ``make iq-seeds`` (run QS2),
       julquad's running offset printed by its current bench, the four
       capacitances in the README's drawn-blocks section
   * - R14
     - CI needed about 190 CPU-minutes, and 106 of its 120 minutes on two
       cores.
     - serious
     - The supply bench takes its gain from the clamped short-circuit
       current times the held transimpedance, with no three-phase run; the
       conversion, model and loop benches fit the settling tail of shorter
       steps; the replicas run in decks of their own; the quadrature model
       runs the RF side alone. The running-quad replica, the supply
       bench's start and the current benches' settling were shortened once
       more when the quadrature model joined CI. Each change is recorded
       side by side with the figures it replaced.
     - the CPU time that ``.ci/run`` prints, and the side-by-side records
       of section 13 of the verification runs
   * - M1
     - Raising the gate bias to buy slow_cold margin takes the crossing at
       fast ff 1.08 V below zero.
     - serious
     - The gate bias is left as it is; the fix works on the pulse start.
     - the crossing margin's worst over 30 seeds at fast_hot and fast_low,
       printed by ``make iq-mismatch`` (run MM2)
   * - M2
     - A running-offset row over seeds from fifteen whole-mixer transients
       would cost about 50 CPU-minutes.
     - serious
     - The row takes the offset term of the quadrature three-phase fit at
       each corner, with no new run.
     - iq_running_offset in CI; its seeds in ``make iq-seeds`` (run QS2)
   * - M3
     - A 0.2 dB tolerance per path cannot see a change in the ratio of the
       two paths, so a cheaper record could make a missed image-rejection
       row pass.
     - serious
     - Each image-rejection bench takes a cheaper record only when every
       seed stays within 0.3 dB, the nominal above 60 dB at every corner and
       every gate within 1 mV of its final mean at the first RF step. The
       quadrature three-phase failed that and kept its record (failure note
       5.8); the model's RF side alone met it (within 0.21 dB).
     - the side-by-side record of section 13.2 of the verification runs
   * - M4
     - Five fixed seeds cannot judge a lever, and resizing alone cannot
       reach the budget.
     - serious
     - Each attempt is judged by the rms complex error over 30 seeds with
       each group's variance share, and the stages of the start edge
       change, not their sizes.
     - ``make iq-mismatch`` before and after (runs MM1 and MM2)
   * - M5
     - A raised gate bias would leave the held switches near turn-on, and
       the held benches would read the gain low.
     - moderate
     - The gate bias is not raised (M1), so every held switch stays off as
       before. The held benches do not print a switch conductance, since
       the case does not arise.
     - none; the check comes with any change to the gate bias
   * - M6
     - No placement of the two quads cancels their LO couplings at the Cc
       nodes.
     - minor
     - The fix stays inside each quad (R13).
     - as R13
