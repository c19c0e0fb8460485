.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each note gives what failed, its cause and the fix. Figures of a failed
attempt come from the sizing runs of that block at the corner given. Figures
of the design as it stands come from the sign-off run recorded in the
README.

1. Bias
-------

1.1 Plain NMOS mirrors lost current at low drain voltage
   Simple mirrors with L of 1 to 4 um lost 7 to 20% of their current between
   a 0.3 V drain and vdd. The sinks are therefore cascoded.

1.2 Cascode bias from a mirrored leg had a zero-current state
   Taking the cascode gate bias from a PMOS-mirrored leg allowed every leg to
   rest at zero current. An rppd in the reference leg now lifts the cascode
   gates 0.1 V above the mirror gates, so no second leg is needed.

2. Transconductor
-----------------

2.1 Mirror ratio off by the finger width
   A 1 um reference finger against forty 1 um inverter fingers gave 0.8 mA
   instead of 1 mA, because narrow fingers do not scale with width. The
   reference diode is now exactly one 0.8 um finger of the 50-finger inverter
   NMOS.

2.2 Cin sized on the static gate capacitance
   Cin of ten times the operating-point gate capacitance was only 7.7 times
   the gate load at 2.4 GHz once the Miller part was counted. Both Cin were
   raised (1.4 pF and 2.9 pF).

3. LO buffer
------------

3.1 Phases crossed below the switch turn-on voltage at slow_cold
   With balanced early stages and a last stage of 24 um PMOS against 6 um
   NMOS, the phases crossed at 844 mV against a turn-on voltage of 856 mV
   (lo_crossing at slow_cold, margin -13 mV). Skew was added in the second
   stage and the last stage was made stronger.

3.2 Strong early skew stalled the chain
   A 0.5 um first-stage NMOS with a 4 um second-stage PMOS left the outputs
   stuck near vdd at slow_cold, because the weak devices could not swing
   within half an LO period. The early stages keep only moderate skew.

3.3 A crossing fixed against vdd gave fast_hot a long overlap
   The skewed buffers drove the gates rail to rail and crossed 88.8 mV
   above the switch turn-on voltage at slow_cold but 434.3 mV above it at
   fast_hot (the buffer's own row), because turn-on falls from 79% of vdd
   at slow_cold to 53% at fast_hot. The overlap at fast_hot took the
   running quad to 360 ohm and the input noise to 5.10 nV/rtHz (section 8).
   Each buffer now drives its gates through 0.22 pF, and 6.9 kohm returns
   them to vlo, the level of a replica switch in the bias block whose
   source copies the vref leg. Balanced buffers cross at the gates' mean,
   which is vlo, so the phases cross 66 to 125 mV above turn-on at the six
   corners of the LO bench and the running quad is 800 to 872 ohm at the
   three sign-off corners.

3.4 Gate bias from the whole copy of the vref leg fell short at slow_cold
   The first replica, 2 um wide, took the whole 20 uA through its copy of
   the vref resistor. At slow_cold the feeding PMOS had 147 mV of headroom
   and lost 8% of its current, so the replica's source sat at 298 mV
   against a vref of 324 mV and the crossing margin was 46.6 mV. Half the
   current now passes the replica through a PMOS copy of its own, into a
   1 um replica, and the margin is 66.0 mV.

3.5 Last-stage skew moved the crossing off the gates' mean
   With the gates on the replica's bias, a last stage of 18 um PMOS against
   8 um NMOS crossed 37 to 79 mV above the gates' mean, and 11 um PMOS 31 to
   47 mV below it, which left margins of -23 to -3 mV. The buffer keeps
   14 um against 8 um, and its own row now holds the crossing within 40 mV
   of the gates' mean.

3.6 PMOS fingers of 3.5 um reached the vdd tap row
   The redrawn last stage with 3.5 um fingers overlapped the tap row, Magic
   reported CIF errors and LVS read the PMOS as sg13_hv_pmos. The stage is
   drawn as six fingers of 2.33 um with the Metal3 drain bus kept.

3.7 Buffer bench on the schematic quad
   The buffer's own bench read skews of 16.0, 11.3 and 37.1 mV at tt,
   slow_cold and fast_hot with the quad's schematic. The drawn quad's wiring
   adds linear gate capacitance, and with its merged extraction the skews
   are 0.4, -1.1 and 22.0 mV. The bench takes the extraction.

3.8 An ideal 0.3 V under the quad hid the bias's own error
   With the quad's sources on an ideal 0.3 V, the LO bench read a margin of
   45 mV at ss_bcs, where the real common mode follows vref to 266 mV. The
   bench now ties the quad and its turn-on replica to the bias block's
   vref.

3.9 Gate top within 3 mV of the project's bound
   With 0.3 pF of coupling the gates swung 0.78 of vdd, and at ss, 1.32 V
   and -10 C, where vlo is highest, the gate top reached 1497 mV against
   the project's own bound of 1.5 V, under the 1.6 V at which the kit's LV
   MOS models flag a terminal pair. The coupling is now 0.22 pF, with
   6.9 kohm instead of 5.3 kohm to keep the return's time constant, and the
   same case reads 1461 mV. The crossing margins moved by less than 3 mV
   and the model's gain by less than 0.01 dB.

4. TIA op-amp and CMFB
----------------------

4.1 Input pair too small for its gm
   At the planned gate area of about 20 um2, a PMOS of L 1 um gave only
   1.1 mS at W 40 um. The pair now runs in weak inversion at W 1200 um each
   with a 440 uA tail, which gives 4.1 to 4.7 mS over the corners.

4.2 Differential phase margin of 39 deg
   A 0.94 pF Miller capacitor with a 1.6 kohm nulling resistor left 39 deg
   in the loop bench at tt. The Miller capacitor is now 3.8 pF with 3.4 kohm,
   and the first-stage loads have L 0.5 um.

4.3 Common-mode phase margin of 6 to 17 deg
   With 2 um pull-ups and a 4 um NMOS mirror in the CMFB, the cmc and sense
   nodes were too slow. The pull-ups are now 0.5 um long, the mirror 1 um,
   and the CMFB runs at 80 uA.

4.4 Common-mode error of 23 mV at fast_hot
   The CMFB mirror ratio moved with vdd because cmc swings from 0.45 to
   0.81 V over the corners. A cascode on the mirror brought the startup_cm
   figure to 7.1 mV at fast_hot.

4.5 Longer loads against short drivers over-drove the second stage
   The first-stage loads of 40 um by 2 um kept the tt operating point, but
   they set the gate voltage of the drivers (30 um by 0.5 um), and a mirror
   between two lengths does not track over corners. At fast_hot the drivers
   took more current than the pull-ups could match, the CMFB left the TIA
   inputs 50 mV under vref and the outputs at 0.52 V, and the model's iip3
   fell to -10.04 dBm against the limit of -10. The startup bench read a
   common-mode error of 25.3 mV. Loads of 44 and 48 um by 2 um had the same
   fault (iip3 -7.10 and -4.28 dBm at fast_hot). The drivers now have the
   loads' length.

4.6 Larger loads behind the sense resistors cost the CMFB its margin
   Loads of 80 um by 2 um put their gate capacitance behind the 10 kohm of
   the two sense resistors, a pole near 16 MHz at the common-mode crossover,
   and the CMFB margin fell to 45.3 deg at fast_hot. A MIM capacitor of
   18 um by 18 um (about 0.5 pF) across each sense resistor lifts it to
   58.3 deg with the old drivers.

4.7 Drivers at W/L 30 lost output swing
   Loads of 40 um by 2 um with drivers of 60 um by 2 um and the bypass
   capacitors met both loop margins, but the model's iip3 at fast_hot was
   -9.24 dBm with a TIA output intercept of 2.33 V, because the drivers need
   more saturation voltage at the 0.55 V output common mode. The drivers
   keep the old W/L of 60 (120 um by 2 um), and the loads are 80 um by 2 um
   for the same current ratio of 1.5. With loads of 80 um and drivers of
   60 um (ratio 0.75) the drivers took less than the pull-ups delivered, and
   the startup error was 28.7 to 48.5 mV. Loads of 30 um by 2 um (drivers
   45 um) and 40 um by 3 um (drivers 60 um) lowered the op-amp's gain at
   1 MHz, and the TIA's input noise rose by 5% and 9%.

4.8 Zero resistor for the longer drivers
   With the new first stage, a 12 um zero resistor left a TIA margin of
   42.0 deg at slow_cold, 9 um 58.6 deg and 7 um a CMFB margin of 60.6 deg
   at fast_hot. 8 um gives 74.7, 67.7 and 64.6 deg at tt, slow_cold and
   fast_hot, with the CMFB at 66.5, 71.5 and 62.1 deg.

5. Benches
----------

5.1 Held-LO IF response driven through the planned 1 kohm
   With the plan's estimate of the running quad's resistance (1 kohm a side,
   2 kohm across the Cc nodes), conversion_gain at tt read 24.99 dB while
   tone_gain read 24.36 dB, 0.63 dB apart where the review asks for
   0.5 dB. The LO phases overlap for about 13% of each period at tt, and
   the overlap shorts the TIA inputs through the quad, so the running quad
   presents 567 ohm across the TIA inputs, not 2 kohm. A replica of the RF
   side now measures that resistance in every held-LO AC bench, and the two
   gains agree within 0.12 dB at tt.

5.2 Three-phase windows ended exactly on the next step
   With 120 ns steps, a 100 ns settle and 48 LO periods (20 ns) the last
   window ended on the next phase step, and the routine refused the record.
   The first cut also settled too slowly for 100 ns (a 25 ns tail). The
   steps became 170 ns with a 145 ns settle. The quadrature three-phase
   keeps them (note 5.8); julquad's conversion, model and loop benches now
   fit the settling tail of 60 ns steps instead.

5.3 Two-tone record with repeated time stamps
   The first whole-mixer two-tone record at tt held repeated time values,
   because wrdata printed time to 9 digits while the simulator stepped
   below 0.01 ps near the source breakpoints. The record reader refused it.
   The two-tone bench now prints 12 digits.

5.4 Planted Miller fault no longer built on the drawn op-amp
   The Miller fault changed the capacitors in the schematic only. Once the
   op-amp was drawn, the fault's build extracted the unchanged drawing
   against the changed schematic, LVS refused it and the build failed, which
   is no catch. The fault now sizes the capacitors in the schematic and in
   the layout script alike. A width of 5 um left the drawing's wiring
   shorted, so both now draw 16 um squares, again about 0.38 pF.

5.5 Planted tail fault stopped a run instead of failing its row
   The first tail mirror fault drew the mirror 0.4 um wide, which left the
   op-amp a tenth of its tail current. At tt the starved TIA no longer held
   its virtual ground, the RF pins stopped following the three-phase steps,
   and the model bench's comparison refused its record and exited. The
   sign-off counts a run that gives no value as an error, not as the row
   going from pass to fail, so the fault was not caught in CI (run E2),
   though slow_cold read -16.5 dBm. The fault now draws the mirror 0.5 um
   wide, an eighth of the current, and every corner gives a figure.

5.6 Running offset read as a figure in the wrong unit
   The quadrature mode's running-offset row took 0.256 mV at tt once the
   quad's LO straps were redrawn (note 7.3), against a 25 mV limit. signoff
   takes a value under a hundredth of its limit as a likely unit error and
   failed the row in CI. The bench prints the offset in mV, and its
   configuration now says so (``as_printed``).

5.7 Cost account stopped on an extraction folder
   ``make cost`` read every folder under ``build/signoff``, and the
   extraction folders that signoff keeps beside the configurations' runs
   hold no run, so the account stopped and CI printed none. It now reads the
   folder of each configuration only, and CI fails when it cannot print it.

5.8 A shorter quadrature three-phase record moved the image rejection
   The quadrature conversion settles each of its three RF phases for 145 ns
   and averages 48 LO periods. The same records of the signed-off design,
   read after 120 ns and 8 periods, gave a nominal image rejection of 61.5,
   58.8 and 68.4 dB at tt, slow_cold and fast_hot, and after 130 ns 66.1,
   63.1 and 73.1 dB, against 76.7, 73.5 and 82.9 dB from the whole record.
   The residue of the start-up is then a path mismatch of a few thousandths
   of a dB, which would move a seed near 30 dB by more than the 0.3 dB that
   the review allows, so the record was kept whole.

5.9 Held gates emptied the noise analysis
   The model's RF-side deck saves a few nodes for its held-gate check, and
   the noise analysis that followed then had nothing saved and stopped with
   "no data saved". The deck now saves every node before its noise
   analysis.

5.10 A PWL envelope stopped the compression transient
   The first compression bench stepped the RF level in one transient with a
   PWL envelope. At the corner of its fourth step ngspice stopped with a
   time step too small, at tt in both modes. Each level is now a run of its
   own from the operating point, and the levels share the cores.

5.11 A shorter LO record read the quadrature crossing high
   To take CPU time out of CI, the quadrature LO bench was run with its
   phases settled for 60 LO periods instead of 100. The crossing margin
   then read 136.9, 192.5 and 137.6 mV at tt, slow_cold and fast_hot
   against 135.5, 189.5 and 136.8 mV, because the gate bias was still
   moving. A cheaper record that reads a margin high is not taken, and the
   bench keeps 100 periods.

5.12 A shorter quadrature replica moved the image rejection
   The replica of the quadrature RF side was run with 10 ns of settling and
   24 LO periods for each of its three readings, against 20 ns and 48. The
   quadrature conversion's nominal image rejection then read 76.1, 64.5 and
   89.4 dB at tt, slow_cold and fast_hot against 78.7, 70.6 and 90.3 dB,
   outside the 0.3 dB that a cheaper record of a ratio of two paths may
   move, though the gains moved by less than 0.01 dB. The replica keeps its
   whole record. The replica of julquad's running quad resistance, whose
   figures are gains, takes the shorter record (verification runs, section
   13.3).

6. In-band linearity
--------------------

The figures below come from sizing runs of the whole mixer and its blocks
at the corner given, with tones at fLO + 1.5 MHz and fLO + 2.25 MHz (IM3 at
0.75 MHz and 3 MHz), on the schematic with the estimated wire loads.

6.1 Intercept of -9.2 dBm at fast_hot
   At -32.2 dBm a tone at the pins the intercept was -4.9 dBm at tt,
   -1.1 dBm at slow_cold and -9.2 dBm at fast_hot, against the plan's
   -5 dBm. At -26.2 dBm IM3 rose by 22 to 34 dB for the 6 dB step, so the
   outputs were already clipping there, and the review's -11 dBm at
   fast_hot was taken in that range. Block runs found the cause in the TIA.
   The RF side alone, into the held quad with its outputs held at 0.3 V,
   gave IM3 74 to 77 dB below the tones at -26 dBm. The TIA alone at IF,
   driven at the Cc nodes through the running quad's 339 ohm, gave IM3
   only 44 dB below 188 mV tones at fast_hot. Its second-stage drivers ran
   at 175 uA while two in-band tones ask about 130 uA of peak current a
   side, so each driver swung close to cut-off within a weak loop.

6.2 Attempt 1: three times the driver current, Miller capacitor halved
   Drivers 45 um wide (about 525 uA), pull-ups 180 um, Miller capacitors
   1.95 pF with a 1.6 kohm nulling resistor. The TIA alone improved to
   53 dB below the tones at fast_hot, but the CMFB loop kept only 46.5 deg
   at tt and 40 deg at fast_hot, against 50 deg. The wider pull-ups load
   cmc, and the smaller Miller capacitors let the common-mode loop cross
   later.

6.3 Attempt 2: three times the driver current, Miller capacitor kept
   Drivers 45 um, pull-ups 180 um, Miller capacitors 3.8 pF with a 1.9 kohm
   nulling resistor. The differential margin was 86 deg or more and the
   whole mixer reached +2.1 dBm at tt and -0.5 dBm at fast_hot, but the CMFB
   loop kept only 53.1 deg at fast_hot. Three degrees of margin would not
   survive extraction and mismatch, so the step was halved.

6.4 Attempt 3, kept: twice the driver current
   Drivers 30 um (about 350 uA), pull-ups 135 um, Miller capacitors 3.8 pF
   with a 2.4 kohm nulling resistor (9 um of rppd). The nulling resistor
   sets both margins: at 3.4 kohm its zero falls below the loop crossover
   and pushes it out to about 100 MHz, and at 1.6 kohm the common-mode
   margin falls under 50 deg. The differential margin is 84.7 deg and the
   common-mode margin 57.8 deg at fast_hot, and the whole mixer reaches
   0.0 dBm at tt and -3.4 dBm at fast_hot at -32.2 dBm a tone. Conversion
   gain rose by 0.6 to 1.1 dB, since the better virtual ground loses less
   current to the running quad. The supply current at tt rose from 4.94 to
   5.17 mA.

7. Layout
---------

7.1 Wide op-amp fingers pulled the input common mode to 0.20 V
   The first drawing of the op-amp had 75 um input fingers. It passed DRC
   and LVS, but its extraction held the TIA input common mode at 0.20 V.
   The kit's MOS model loses current on wide fingers: at a fixed gate
   voltage a PMOS carried 6% less current per um at 15 um than at 5 um,
   34% less at 20 um and about 300 times less at 75 um. No PMOS finger of
   the op-amp is now wider than 15 um, and every NMOS keeps the
   schematic's finger width. The merged extraction keeps each finger's
   width, so the model sees the same fingers as the drawing.

7.2 CMFB pairs beyond 20 um of a well tie
   An early CMFB drawing had the middle of its sense and reference rows
   more than 20 um from a well tie. A ring of ties now surrounds the
   common-centroid array.

7.3 The drawn quad mixed its own LO down
   With the LO running and no RF, the quadrature mode's Q output sat
   9.73 mV off zero at tt and the I output 0.24 mV, without mismatch, and
   julquad's output 2.80 mV. The quad's lo_p bar ran beside in_p only and
   its lo_n bar beside in_n only, so the extraction coupled lo_p to in_p by
   1.896 fF and to in_n by 1.374 fF, and lo_n the other way round. The LO
   then reached the Cc nodes differentially, and each quad mixed it to DC.
   The two rows of the quad now swap their LO bars, so each LO line runs
   beside both inputs: 1.623 and 1.635 fF from lo_p, 1.641 and 1.626 fF
   from lo_n to in_p and in_n. The running offsets fell below 0.3 mV in
   both modes (section 12.7 of the verification runs).

7.4 Op-amp fingers outside the model's range
   The op-amp's input fingers were 15 um, its tail 11 um and its pull-ups
   11.25 um, where the schematic had 5 um and the kit's models are stated
   for at most 10 um. LVS compares total widths, so both views passed while
   their currents differed by the model's finger artefact (note 7.1). Every
   MOS of the op-amp is now drawn with fingers of at most 10 um, and the
   schematic has the same fingers. A first redraw placed the zero resistors
   so that the planted fault's 16 um Miller capacitors shorted their risers
   to the drivers', and the resistors now sit right of the sense resistors.

8. Input noise
--------------

The figures below come from the model bench's TIA block (the TIA alone with
the running quad's resistance at its inputs, ``benches/model/tia.inc``) at
fast_hot, with the netlist changed as stated and every other fitted value
of the model kept. The whole estimate is the model's ``noise_nv``.

8.1 Input noise of 5.10 nV/rtHz at fast_hot
   The stretch limit is 4 nV/rtHz. The RF side gives 1.98 nV/rtHz and the
   TIA 4.70 nV/rtHz. At fast_hot the LO overlap brings the running quad's
   resistance down to 360 ohm (568 ohm at tt), so the op-amp's noise gain
   1 + 2 Rf / rsc is about 16. Per device, the TIA's output noise power at
   1 MHz is 42% from the first-stage NMOS loads (20 um by 0.5 um, mostly
   flicker noise), 37% from the input pair, 16% from the running
   resistance itself, 3% from the level-shift sinks and 3% from Rf.

8.2 Attempt 1: first-stage loads 80 um by 2 um
   The same W/L keeps the operating point, and the larger gate area cuts
   the loads' flicker noise. The estimate fell to 4.43 nV/rtHz at fast_hot
   (3.13 nV/rtHz at tt), and the TIA's worst output intercept rose from
   5.0 V to 7.7 V.

8.3 Attempt 2: loads as in attempt 1 and 1.5 times the tail current
   The op-amp's tail mirror in the bias block drawn 6 um wide instead of
   4 um. The estimate fell to 4.21 nV/rtHz. Twice the tail current pulled
   the TIA input common mode down to 0.14 V, outside its 0.2 to 0.4 V
   range, so the tail cannot grow further without a new input stage.

8.4 Attempt 3: the running resistance of tt at fast_hot
   With the loads of attempt 1 and 568 ohm in place of 360 ohm, standing
   for an LO overlap as short at fast_hot as at tt, the estimate is
   3.59 nV/rtHz (4.01 nV/rtHz with the loads as drawn). The overlap is
   what sets the noise gain. With a 50% LO, the phases must cross at least
   50 mV above the switch turn-on voltage at slow_cold (90 mV now), and a
   buffer skew that does so gives fast_hot its long overlap, because the
   turn-on voltage falls from 79% of vdd at slow_cold to 53% at fast_hot.
   The 25% duty-cycle LO of later work has no overlap. Until then the row
   stands unmet at fast_hot with the design's 5.10 nV/rtHz, and none of the
   attempts was drawn.

8.5 Fix: a crossing that tracks the switch turn-on
   The gates are AC-coupled, and their bias follows a replica switch (note
   3.3), so the overlap at fast_hot is as short as at tt. The running quad
   is 855 ohm at tt, 800 ohm at slow_cold and 872 ohm at fast_hot, and with
   the op-amp as drawn the estimate is 2.92, 2.89 and 3.16 nV/rtHz
   (``signoff sim signoff/julquad.toml model`` of commit 4979511). The row
   is met at every corner.

8.6 Loads of 80 um by 2 um with the tracking crossing
   With the op-amp of notes 4.5 to 4.8 the estimate is 2.69, 2.64 and
   2.92 nV/rtHz at tt, slow_cold and fast_hot (the same bench, commit
   5af8d14). The loads alone, with the old LO drive, gave 4.37 nV/rtHz at
   fast_hot. At fast_hot the TIA's output noise at 1 MHz is then 52% from
   the input pair, 23% from the running quad's resistance, 17% from the
   loads and 4% from the sinks (.noise of a trial netlist with these loads
   and the old LO drive).

9. Quadrature LO
----------------

The figures below come from the quarter_crossing bench and the model of the
quadrature mode (``iq_model``) on the configured view, at the corner given.

9.1 First-cut pulse generator stalled at slow_cold
   The first NOR2 had an 8 um PMOS stack and its output stage drove the
   switch gates rail to rail. At slow_cold the pulses peaked at 0.49 V
   against a switch turn-on of 856 mV, so neither quad conducted, and at
   fast_hot adjacent phases crossed 219 mV above turn-on. A quarter period is
   104 ps, and the stacked PMOS could not lift the NOR output within it at
   1.08 V and -10 C.

9.2 Rail-to-rail pulses traded the fast_hot crossing against slow_cold
   Six sizings of the NOR2 and its two inverters were tried: skew in the
   inverters only, sizes for slow_cold, skew from the NOR input thresholds,
   an optimiser over every width with the LO pin load capped, and L 0.25 um
   on the pulse-ending devices. Each moved along one curve, since the pulse
   start (PMOS stack, stage-1 NMOS) slows twice as much from fast_hot to
   slow_cold as the pulse end. The best met the crossing row at six corners
   (112 mV at fast_hot) only with the whole 3.3 mA LO budget, left no switch
   on for 66% of the period at slow_cold, and failed with 30 fF of route on
   each phase. With it the model gave each path 9.3 dB at slow_cold against
   23.0 dB at tt, under the 18 dB row.

9.3 Fix: AC-coupled gates with a bias that tracks turn-on
   Each pulse generator now drives its two switch gates through 1 pF, and
   2.6 kohm returns each gate to a bias from a replica switch, a diode of
   L 0.13 um in the bias block. The gate then rides about 0.3 V under the
   turn-on voltage at every corner, and a pulse that does not reach vdd at
   slow_cold still turns its switches fully on. The drivers shrank to 0.8 of
   the rail-to-rail sizing. The crossing margin is 65 to 270 mV, the LO takes
   2.8 mA at tt, and each path converts with at least 22.3 dB at every
   corner.

9.4 A weak gate bias read as I/Q error after the LO started
   The first gate bias was a 20 uA diode. When the LO starts, the gates
   draw a net charge from the bias, and 20 uA took about 30 ns to restore
   it. The model's short RF steps, 15 ns after the start, read that
   recovery as a gain and phase difference between the paths: 44.6 dB of
   image rejection at slow_cold without mismatch, 74 dB after 100 ns. The
   diode now takes 100 uA and settles in about 20 ns, and the model's RF
   steps start 60 ns after the LO.

9.5 Replica transient stopped on a source tied to a switch
   The running-admittance replica held its TIA inputs with voltage sources
   straight on the quad outputs. With the AC-coupled gates one of its three
   transients stopped at the first LO edge with "timestep too small". Each
   source now drives its input through 1 ohm, which moves the admittance by
   less than 0.1%.

9.6 Image rejection of the model under 30 dB at slow_cold
   Over five mismatch seeds the model of the quadrature mode gives at
   least 42 dB at tt and 43 dB at fast_hot, but 28.4 dB at slow_cold
   (seed 1: gain ratio 1.072, phase error -1.5 deg). The gate waveforms of
   that seed show the rising edges of the four phases 100.5, 106.2, 103.8
   and 106.2 ps apart, against 104.2 ps. At ss, 1.08 V and -10 C each
   pulse generator's three stages switch slowly, so the mismatch of their
   0.13 um devices moves each phase's start by up to 2.5 ps, and with each
   switch above turn-on for only 69 ps the two paths' windows differ by
   several percent. The attempts below were judged by the largest error of
   the four start spacings over five seeds at slow_cold, on a sizing bench
   of the four generators and both quads with the tracking bias, outside
   the project. It was 2.3 ps for the design as it stands.

   - Attempt 1: faster pulse start, a 24 um PMOS stack, with the gate bias
     lowered to keep the crossing margin at fast_hot. Largest error 2.7 ps.
   - Attempt 2: a 5 um first inverter, so that the NOR output swings fully
     at slow_cold. Largest error 2.7 ps.
   - Attempt 3: every device of the generators 1.25 times wider, 0.47 mA
     more at tt. Largest error 2.3 ps.

   The error follows the delay mismatch of three slow stages, which falls
   only with the square root of device area, so halving it would take about
   four times the LO current, beyond the supply row. The row stayed unmet
   at slow_cold until the pulse start lost a stage (note 9.8).

9.7 Crossing read at the simulator's own points
   The first LO bench took the highest crossing of two adjacent gates as the
   peak of their lower envelope at the simulator's time points. A crossing
   falls between points, where both gates move by about 20 mV/ps, so the
   peak read low. At fast_hot the margin read 76.2 mV where the gates
   interpolated on a 0.02 ps grid give 64.8 mV. The bench now writes the
   gates, and ``julquad/quarter.py`` reads them on that grid, with tests of
   known trapezoids.

9.8 Pulse start through two stages
   Review finding R12 asked for each attempt on the image rejection to be
   judged by the rms error of the two paths over 30 seeds, with each block
   group's share as variance (``make iq-mismatch``). For the NOR2 with two
   inverters (run MM1) the rms complex error was 0.98% at tt and 3.12% at
   slow_cold, and the pulse generators held 0.75 and 0.74 of the variance,
   the TIA passives 0.24 at tt, the quads and op-amps under 0.01 each.

   - Attempt 1: a NAND2 of the complementary inputs and one inverter, so
     that the pulse starts when the start input pulls nand low through an
     NMOS stack and the output inverter lifts the gate, two stages where
     there were three, the slowest of them a PMOS stack. The start device
     sits nearest nand in every cell. Four sizings were run on the LO bench
     at tt, slow_cold, fast_hot and fast_low (stack, stop pull-up, output
     PMOS and NMOS, in um): 10/8/14/14 overlapped the phases by up to
     154 mV at fast_hot, 8/16/12/16 left them 241 mV apart with pulses
     67 ps wide at slow_cold, 10/12/14/16 left 31.5 mV at fast_hot, and
     9/14/13/16 gave 136.8 mV at fast_hot and 135.5 mV at tt with pulses of
     81 to 97 ps, 12 ps wider at slow_cold than the NOR2's. That sizing is
     kept. Over 30 seeds (run MM2) the rms complex error is 0.94% at tt
     and 1.24% at slow_cold, under the budget of 3.5%, and the worst seed
     gives 37.3 dB at slow_cold. The pulse generators still hold the
     largest share. The model's row is met at every corner: 43.4 dB worst of
     five seeds at slow_cold, 44.0 dB at tt and 43.8 dB at fast_hot (run
     Q8), and the whole mixer gives 42.7 dB at slow_cold at worst at the same seeds (run QS2).
     The LO takes 2.22 mA at tt, 0.59 mA less than before.

9.9 Gate drift read from the steps' own movement
   The model's RF-side deck and the matching bench fail when a switch
   gate's LO-period mean at the first RF step lies more than 1 mV from its
   final value. The first estimate extrapolated a geometric approach from
   three means from the first step to the end of the record. By then the
   gates have settled to within a few tens of microvolts, and the RF and
   clamp steps move them by about as much, so two nearly equal steps read
   as a slow approach: with only the pulse generators' mismatch, tt seed 19
   read 1.71 mV where the gate moved 0.03 mV after the step, and four of 30
   tt seeds of the matching bench failed (run MM2a, stopped there). The model's earlier deck, with
   its RF steps 50 ns after the LO start, read 1.5 mV at fast_hot seed 1
   the same way (run QM3). The estimate now takes the means 10, 5 and 0 ns before the
   first step, where the gates still approach by 0.03 to 0.2 mV a step,
   adds the tail of that geometric approach, and takes the movement from
   the step to the end of the record where it is larger. The RF steps start
   60 ns after the LO, and no seed of run Q8 reads more than 0.08 mV.

9.10 The quadrature model's RF side with both TIAs
   The first RF-side deck of the quadrature model, with the I quad held on,
   ran both TIAs and took 102 s at tt. The Q quad is open while the I quad
   conducts, so the Q inputs are now clamped at 0.3 V, which takes 83 s,
   leaves a1 as it was and moves the RF side's intercept by 0.15 dB. Clamping both
   pairs (53 s) was dropped, because without the TIA input capacitor a1's
   phase moved by 2.7 deg and a3 by 25%.
