.. ===========================================================================
.. verification.rst  runs that cover the design review findings
.. ===========================================================================

Verification runs
=================

The figures below come from these runs, all on 2026-12-25:

- run E1, ``.ci/run`` on a clean clone of commit 046ed95 with an empty
  HOME. Its ``signoff run signoff/julquad.toml`` simulates the drawn quad,
  LO buffers, op-amp and CMFB from their merged extraction, and the
  transconductor and bias block from their schematics. Its block
  configurations (``signoff/quad.toml`` and the others) run DRC, LVS and the
  blocks' own rows;
- run S2, ``signoff sim signoff/julquad.toml BENCH --schematic`` for each
  row's bench, of commit 63f2388, every block from its schematic;
- run X1, ``make crossings`` of commit 63f2388;
- run T1, ``make two-tone`` of commit 63f2388. Its own post-processing
  stopped, because the log printed the record window to six digits only.
  The records were read again by the post-processing of commit fd5aeab,
  which takes the window from the tone frequencies.

- run E2, ``.ci/run`` on a clean clone of commit 8a61153. Its spec check
  met all 13 rows, but the faults check did not catch the first tail mirror
  fault (failure note 5.5), so it ended in SIGNOFF FAIL;
- run E3, ``.ci/run`` on a clean clone of commit b03ff24 with an empty
  HOME, which ended in SIGNOFF PASS for the mixer and for each drawn block.
  Every figure that E1 gave came out the same;
- run E4, ``.ci/run`` on a clean clone of commit b3031f6, after the record
  readers were merged. It ended in SIGNOFF PASS with every figure of E3,
  in 23.1 minutes;
- runs E5 and E6, ``.ci/run`` on clean clones of commits 1d5d84a and
  babbe1e with an empty HOME, with both modes. The mixer's figures are
  those of E3, again with SIGNOFF PASS, and section 12 gives the quadrature
  mode's;
- run M1, ``signoff sim signoff/julquad.toml model`` of commit 42f3d5b,
  the model bench on the extracted view at the three corners;
- run MS1, ``signoff sim signoff/julquad.toml model --schematic`` of the
  same commit, the model fitted on the schematic view.

The circuits and benches of commit 63f2388 differ from those of 046ed95
only in the start of the three-phase record (150 ns there, 30 ns here),
which moved the conversion gain by 0.01 dB or less, and in the planted
Miller fault. Nothing here was run with mismatch outside the rows that ask
for it.

1. Start-up
-----------

The startup bench runs four cases at each corner with the LO held: supply
and reference ramps from zero in 10 ns and in 1 us, a start with both IF
outputs held at vdd for 5 us, and a 100 mV common-mode kick into both
virtual grounds at 10 us. Each case ends at 20 us and is compared with a
reference transient that is accepted only once it has settled to 0.1 mV.
The table gives run E1. Every case ended in the same state at each corner,
so one figure stands for all four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode less vref (mV)
     - Transconductor outputs less reference (mV)
     - Outputs while held (V)
     - Kick reached (mV)
   * - tt
     - 3.41
     - 0.0004
     - 1.196
     - 94.5
   * - slow_cold
     - 9.59
     - 0.0002
     - 1.077
     - 92.0
   * - fast_hot
     - 1.78
     - 0.0004
     - 1.315
     - 97.1

The remaining input common-mode error is the static error of the CMFB loop,
whose DC loop gain is about 21 dB.

2. Range checks
---------------

Every bench that holds the LO (conversion and supply before their AC
analyses, if_response, offset in both phases, loop) checks the operating
point first and stops its run when the op-amp's tail headroom (vdd less the
tail node) leaves 0.15 to 0.9 V, the TIA input common mode leaves 0.2 to
0.4 V or the output common mode leaves 0.4 to 0.8 V. With the input pair
cut off the tail node rises to vdd. Only node voltages are probed, so the
checks run on the extracted op-amp, whose tail node is labelled. The
startup bench applies the same ranges at the end of each case. Run E1
printed the following from if_response.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail headroom (V)
     - Input common mode (V)
     - Output common mode (V)
   * - tt
     - 0.514
     - 0.297
     - 0.588
   * - slow_cold
     - 0.311
     - 0.315
     - 0.625
   * - fast_hot
     - 0.729
     - 0.277
     - 0.547

3. Held-LO drive through the running quad
-----------------------------------------

Held-LO AC analyses drive the Cc nodes through a resistance equal to the
running quad's. A replica of the RF side (transconductor, Cc, LO buffers,
quad and their wire loads) runs its LO with its TIA inputs held 10 mV apart
at 0.3 V, and its mean differential current over 48 LO periods gives that
resistance. It covers both the switched Cc-node capacitance and the LO
overlap, which dominates. Run E1 gave these values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Running quad resistance (ohm)
     - IF response 3 MHz over 10 kHz (dB)
     - IF flatness 3 MHz over 1 MHz (dB)
   * - tt
     - 568
     - -0.64
     - -0.57
   * - slow_cold
     - 821
     - -0.63
     - -0.55
   * - fast_hot
     - 360
     - -0.72
     - -0.63

At tt the direct tone gives 24.94 dB and the three-phase conversion gain
25.08 dB, 0.14 dB apart.

4. Transconductor block
-----------------------

The gm_block bench drives bias and transconductor from the 100 ohm source
and loads each side with the 3 pF coupling capacitor into 50 ohm at 0.3 V,
which stands in for the held quad and the TIA. gm is the current through Cc
per volt of RF pin voltage, scaled to one side. Run X1 printed at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Side p
     - Side n
   * - Inverter current (mA)
     - 0.995
     - 0.995
   * - gm through Cc (mS)
     - 12.38
     - 12.38
   * - gmn plus gmp at the operating point (mS)
     - 14.05
     - 14.05
   * - Output level (V)
     - 0.521
     - 0.521
   * - NMOS Vds less Vdsat (V)
     - 0.299
     - 0.299

The bias block drew 0.101 mA, vref was 0.2999 V, and the worst bias output
was 2.2% off its 20 uA.

5. LO buffers
-------------

The lo_crossing bench runs both LO buffers into the quad with the quad's
terminals held at 0.3 V. Turn-on is the gate voltage at which a replica
switch with 50 mV across it draws 100 nA times W/L, source at 0.3 V and
bulk at vss. The margin is an own row of the configuration, limit 50 mV.
The figures are from run E1, with the buffers and the quad extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing (mV)
     - Turn-on (mV)
     - Margin (mV)
     - Switch Ron (ohm)
     - Buffer current (mA)
   * - tt
     - 1029
     - 779
     - 250
     - 40.4
     - 1.53
   * - slow_cold
     - 946
     - 856
     - 89.7
     - 83.2
     - 1.35
   * - fast_hot
     - 1145
     - 693
     - 452
     - 29.4
     - 1.72

The large margin at fast_hot means a long overlap, which lowers the running
quad's resistance (section 3) and costs conversion gain.

6. Drawn blocks
---------------

Each drawn block has a configuration of kind analog with one row on the
block alone. In run E1 each passed the kit's DRC deck with no error, and
Magic's extraction matched its schematic in netgen. The rows were simulated
on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - quad
     - Switch on-resistance (ohm)
     - at most 100
     - 40.4
     - 83.2
     - 29.4
   * - lo_buffer
     - Crossing above switch turn-on, quad as load (mV)
     - at least 50
     - 235.8
     - 88.8
     - 434.3
   * - tia_opamp
     - Open-loop DC gain with the TIA's load (dB)
     - at least 40
     - 48.5
     - 49.3
     - 46.7
   * - cmfb
     - Pull-up current per volt of input common mode (mS)
     - at least 3.2
     - 8.47
     - 8.82
     - 7.99

The limits come from the block's task in the mixer: a quad Ron above
100 ohm costs conversion gain, a crossing under 50 mV can open every path,
the TIA sets its transimpedance to Rf within 1% only with a gain of 100 or
more, and the CMFB must cover the 63 uA spread of the pull-up current
within the 20 mV of the start-up row. The lo_buffer row reads 1 to 18 mV
below the mixer's crossing row (section 5). Its bench takes the quad from
the schematic, where the mixer's takes the extracted quad.

The extracted device counts below are Magic's, one transistor per finger,
and the project's merge of parallel fingers, which is what the mixer
simulates. Shorted dummies are counted as devices.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Schematic MOS
     - Magic MOS
     - Merged MOS
     - Wiring (fF)
   * - quad
     - 20.8 x 8.2
     - 4
     - 64
     - 4
     - 108
   * - lo_buffer
     - 14.9 x 9.5
     - 6
     - 28
     - 6
     - 35
   * - tia_opamp
     - 156.5 x 164.9
     - 13
     - 265
     - 17
     - 1049
   * - cmfb
     - 68.0 x 57.4
     - 11
     - 92
     - 13
     - 276

The project's rule measurement (``julquad/rules.py``) gave in run E1 a
largest distance from N+ outside a well to a substrate tie of 3.0 um
(quad), 2.9 um (lo_buffer), 8.2 um (tia_opamp) and 8.8 um (cmfb), against
20 um. The smallest space beside a wide line was 0.33 um on Metal1
(lo_buffer, rule 0.22 um) and 0.40 um on Metal2 (cmfb, rule 0.24 um). No
block has a line that reaches the 10 um class or the TopMetal2 rule.

The planted layout fault (the quad's lo_n strap stopping at the lower row)
failed LVS in runs E1 and E3, and the planted Miller fault failed the TIA
phase margin row.

7. Crossings of the specification's ranges
------------------------------------------

Run X1 runs each block's shortest bench in the configuration
``signoff/crossings/crossings.toml``, which CI does not run, with the drawn
quad, LO buffers, op-amp and CMFB simulated from their merged extraction.
Besides the three corners of the specification it holds fast transistors at
1.08 V and 70 C with bcs passives (fast_low), ss transistors with bcs
passives at 1.08 V and -10 C (ss_bcs), and ff transistors with wcs passives
at 1.08 V and 70 C (ff_wcs). Every row held at every crossing, and no block
stopped working, so no row was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_low
     - ss_bcs
     - ff_wcs
   * - Transconductor gm through Cc (mS)
     - 12.30
     - 11.46
     - 12.04
     - 11.70
   * - Inverter current (mA)
     - 0.891
     - 1.000
     - 0.891
     - 0.999
   * - Inverter NMOS Vds less Vdsat (V)
     - 0.164
     - 0.219
     - 0.164
     - 0.219
   * - LO crossing above switch turn-on (mV)
     - 89.7
     - 255.6
     - 94.9
     - 250.9
   * - Switch Ron (ohm)
     - 83.2
     - 50.7
     - 83.2
     - 50.7
   * - IF response, 3 MHz against 1 MHz (dB)
     - -0.55
     - -0.40
     - -0.24
     - -0.87
   * - TIA loop phase margin (deg)
     - 89.0
     - 84.0
     - 92.1
     - 101.0
   * - CMFB loop phase margin (deg)
     - 71.9
     - 61.0
     - 61.6
     - 70.8
   * - Start-up, input common mode against vref (mV)
     - 9.59
     - 2.10
     - 3.39
     - 8.97

The IF flatness at ff_wcs is -0.87 dB, where the review found -1.00 dB on
the earlier op-amp before extraction, so 0.63 dB remain to the limit. The
offset bench runs its mismatch seeds at the three corners of the
specification only.

8. In-band linearity
--------------------

The two_tone bench (``make two-tone``) runs the whole mixer with two RF
tones at fLO + 1.5 MHz and fLO + 2.25 MHz, so the IM3 products fall at
0.75 MHz and 3 MHz, inside the IF band. Each level is one 1.33 us period of
the tone spacing after 150 ns, at about -38 dBm and then -32 dBm a tone at
the pins. The intercept is the pin power plus half the distance from the
mean tone to each IM3 product, both products at both levels, and the
figure is the worst of the four. The slope is the rise of each product over
the 6 dB step, in dB per dB. Run T1, with the drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - IM3 at -38 dBm (dBc)
     - IM3 at -32 dBm (dBc)
     - Slope, 0.75 and 3 MHz
     - Intercept, worst (dBm)
   * - tt
     - 25.39
     - -76.1, -77.0
     - -64.5, -64.5
     - 2.92, 3.07
     - -0.17
   * - slow_cold
     - 26.05
     - -81.8, -80.4
     - -68.3, -67.1
     - 3.24, 3.20
     - 1.27
   * - fast_hot
     - 23.73
     - -68.2, -74.3
     - -57.0, -58.8
     - 2.86, 3.56
     - -4.11

Every corner reaches -5 dBm, with 0.9 dB to spare at fast_hot. At
-26 dBm a tone the outputs clip at every corner (failure note 6.1), so the
intercept holds only for the small-signal range that the bench uses. The
block runs that found the cause, and the three attempts, are in the design
failure notes, section 6.

9. Run time
-----------

In run E3 the whole of ``.ci/run`` took 24.8 minutes of wall time on
8 cores, Python packages and the layouts included. The mixer's spec check
took 1080 s and its faults check 335 s, and the block configurations ran
beside them. The spec check holds 15 supply runs of 300 to 400 s each,
three conversion runs and three model runs of 280 to 300 s, and the tone
run. The faults check runs after the spec check, and the tail mirror fault
reruns the model at the three corners. In run E1, before the model, the
whole took 15.0 minutes and the spec check 850 s. In run E2 the model's own
conversion still carried the benches' quad replica, and the whole took
28.2 minutes.

Simulating the drawn core merged keeps the extracted mixer at 63 MOS
against 57 on the schematic, where Magic's netlists as they are would give
494 (the benches' quad replica comes on top in each view).

10. Model
---------

The model bench (``julquad/model_bench.py``) runs three block decks and the
three-phase conversion at each corner, fits the blocks and prints the
model's figures beside the transistors' gain. Run M1 gave the values below.
The extracted view is the one that the sign-off judges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Conversion factor abs(c1)/2
     - 0.6325
     - 0.6332
     - 0.6307
   * - Folding weights abs(c3/c1)^2, abs(c5/c1)^2
     - 0.100, 0.029
     - 0.102, 0.031
     - 0.096, 0.025
   * - Running quad resistance (ohm)
     - 568.2
     - 821.0
     - 360.3
   * - abs(a1) (mS)
     - 6.166
     - 5.820
     - 6.132
   * - RF side's own intercept (dBm)
     - 21.08
     - 5.18
     - 19.20
   * - TIA's worst output intercept (V)
     - 9.43
     - 9.00
     - 4.99
   * - abs(Z) at 3 MHz (kohm)
     - 4.531
     - 5.100
     - 3.789
   * - Model gain, 2.403 GHz to 3 MHz (dB)
     - 24.94
     - 25.48
     - 23.32
   * - Transistors' conversion gain (dB)
     - 25.08
     - 25.74
     - 23.37
   * - Model less transistors (dB)
     - -0.13
     - -0.26
     - -0.06
   * - In-band IIP3 (dBm), worst product
     - 1.18 at 3 MHz
     - -0.89 at 3 MHz
     - -2.82 at 0.5 MHz
   * - Input noise at 1 MHz, RF side, TIA, total (nV/rtHz)
     - 1.83, 3.01, 3.52
     - 1.70, 2.29, 2.86
     - 1.98, 4.70, 5.10

The ideal square-wave switch gives a conversion factor of 2/pi (0.637) and
folding weights of 1/9 and 1/25. The quad's switches overlap at every
edge, so the weights come out a little lower. With a fixed skew the LO
overlap is longest at fast_hot, which gives the lowest running resistance,
the lowest transimpedance at 3 MHz and the highest noise gain there.

Each fit was checked against its record. The switching function agrees to
5e-7 between two halves of its 48 LO periods. The RF side's three levels
(20, 40 and 60 mV at the source) fit I/A = a1 + (3/4) a3 A^2 within 2e-5
of I/A, and a1 moves by less than 1e-3 between two windows of 24 periods.
The TIA's IM3 products sit at least 57 dB above the numerical floor (a
halved step moved them by -57 dB or less), its slopes between the two
levels are 3.12 to 3.34 dB per dB, and the rppd resistors made exactly
4kTR in its .noise. The RF side deck runs with reltol 1e-5, since at tt
its compression is near 1e-4 and the header's 1e-4 moved i_d/v_pin by as
much from level to level.

One model run of M1 took 420 to 456 s of CPU a corner, of which the
three-phase conversion took about 270 s, the RF side 60 s, the switching
deck 10 s and the TIA 6 s. The model's own conversion now takes the running
quad's resistance from its switching deck and runs without the benches'
quad replica, which gave the same gain at tt (25.076 dB) in 200 s instead
of 266 s.

The planted tail mirror fault (``tests/faults/tail_mirror_width.patch``)
leaves the op-amp about an eighth of its tail current (2.3 uA in place of
20.2 uA from the bias block at tt). In the faults check of run E3 the model
bench then gave an intercept of -11.23, -14.74 and -6.80 dBm at tt,
slow_cold and fast_hot, with the model's gain down to 17.9, 18.7 and
14.8 dB and the transistors' to 18.5, 19.3 and 15.3 dB, so the iip3 row
failed and the fault was caught. The first version of the fault drew the mirror a tenth as wide and
was not caught (failure note 5.5).

11. Model against the whole-mixer two-tone
------------------------------------------

The table sets the model's worst in-band intercept (run M1) beside the
whole-mixer two-tone of run T1, and the TIA alone beside the whole mixer at
T1's tones (fLO + 1.5 MHz and fLO + 2.25 MHz) and T1's output level at
-32 dBm a tone. The TIA-alone figures come from the model's TIA deck with
the tone spacing set to 0.75 MHz, outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model, worst product (dBm)
     - 1.18
     - -0.89
     - -2.82
   * - Whole-mixer two-tone, run T1 (dBm)
     - -0.17
     - 1.27
     - -4.11
   * - Model less T1 (dB)
     - 1.35
     - -2.16
     - 1.29
   * - Model with the TIA's term alone (dBm)
     - 1.23
     - 0.29
     - -2.79
   * - IM3 of the TIA alone, 0.75 and 3 MHz (dBc)
     - -66.8, -66.6
     - -65.5, -64.6
     - -58.5, -59.1
   * - IM3 of the whole mixer in T1, 0.75 and 3 MHz (dBc)
     - -64.5, -64.5
     - -68.3, -67.1
     - -57.0, -58.8

At tt and fast_hot the model lies 1.35 and 1.29 dB above T1. There the RF
side's term is about 20 dB under the TIA's and adds 0.05 dB, and the whole
mixer makes 0.3 to 2.3 dB more IM3 than its TIA alone at the same tones and
output swing. In the mixer the TIA inputs also carry the commutated
currents at 2 fLO and above, which the TIA-alone fit does not have, and
T1's slopes of 2.86 to 3.56 dB per dB show a second contribution beside the
third order. Neither was traced further.

At slow_cold the model lies 2.16 dB under T1. The whole mixer there makes
2.5 to 2.8 dB less IM3 than its TIA alone, so a second product must partly
cancel the TIA's. The RF side's own intercept is lowest at this corner
(+5.2 dBm, 9 to 10 dB under the TIA's term), and the model adds it in phase
with the TIA's. With the fitted phases (the RF side's product lies 27 deg
from the TIA's) the model gives -0.80 dBm, and with the TIA's term alone
+0.29 dBm, 1.0 dB from T1. The in-phase sum is kept, because the phase of
the RF side's product in the two-tone mixer differs from that of its
single-tone fit, and the sum is the lower bound. Every model figure stays
above the -10 dBm limit by 7.2 dB or more.

The model's gain and intercept against IF are curves of the datasheet
(``doc/datasheet.rst``, section 5).

12. Quadrature mode
-------------------

The figures of the quadrature mode come from these runs, all on
2026-12-25 and all on the configured view of ``signoff/julquad_iq.toml``
(the quad, op-amp and CMFB from their merged extraction, the rest from
schematics):

- run QX1, ``signoff sim signoff/crossings/crossings_iq.toml`` with
  quarter_crossing, iq_if_response, iq_offset, iq_loop and iq_startup at
  fast_low, ss_bcs and ff_wcs, of commit a242dbd;
- run QL2, ``signoff sim signoff/julquad_iq.toml quarter_crossing`` at the
  three corners, and run QX2, the same bench at the three crossings, both
  of commit babbe1e, whose bench reads the gates on a fine grid;
- run QM1, ``signoff sim signoff/julquad_iq.toml iq_model`` at five seeds
  and three corners, and run QM2, the same with ``--samples 0``, both of
  commit a242dbd;
- run QH1, ``signoff sim signoff/julquad_iq.toml iq_if_response`` at the
  three corners of commit a242dbd;
- run QS1, ``make iq-seeds`` of commit a242dbd;
- run E5, ``.ci/run`` on a clean clone of commit 1d5d84a with an empty
  HOME, and run E6, the same of commit babbe1e, whose bench of the LO
  phases reads the gates on a fine grid. Both end in SIGNOFF OPEN for
  ``signoff/julquad_iq.toml``, with the model's image rejection at
  slow_cold as the one open row.

12.1 LO phases
~~~~~~~~~~~~~~

The quarter_crossing bench runs the four pulse generators and the RF side
of the mixer with its TIA inputs tied to 0.3 V, settles for 100 LO periods
and records four more (``julquad/quarter.py`` reads them on a 0.02 ps
grid). The crossing is the highest level at which two adjacent gates are
both up, and the gap the share of the period with every gate under
turn-on. Widths are at turn-on. Runs QL2 and QX2 gave the values below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-on (mV)
     - Crossing (mV)
     - Margin (mV)
     - Gap
     - Width (ps)
     - Highest gate (V)
     - Gate bias (V)
     - LO current (mA)
   * - tt
     - 779.1
     - 642.3
     - 136.7
     - 9.6%
     - 94.2
     - 1.383
     - 0.538
     - 2.81
   * - slow_cold
     - 856.3
     - 586.5
     - 269.8
     - 33.4%
     - 69.4
     - 1.125
     - 0.610
     - 1.89
   * - fast_hot
     - 693.1
     - 628.3
     - 64.8
     - 3.1%
     - 101.0
     - 1.391
     - 0.461
     - 3.35
   * - fast_low
     - 693.1
     - 568.2
     - 124.9
     - 9.8%
     - 94.0
     - 1.214
     - 0.460
     - 2.60
   * - ss_bcs
     - 856.3
     - 583.6
     - 272.8
     - 33.5%
     - 69.2
     - 1.124
     - 0.610
     - 1.89
   * - ff_wcs
     - 693.1
     - 573.2
     - 119.9
     - 9.4%
     - 94.3
     - 1.228
     - 0.460
     - 2.61

The four phases agree in width within 0.01 ps and are spaced a quarter
period apart within 0.002 ps without mismatch. The highest gate voltage,
1.39 V at fast_hot, stays under the 1.5 V that the kit's models allow
between any two terminals. The gap at slow_cold is twice the plan's 15%.
Each path still converts with 22.30 dB there against 23.17 dB at tt
(E6), where rail-to-rail pulses of the same generators lost 14 dB (failure
note 9.2). The gap does cost matching, which section 12.5 gives.

12.2 Running admittance and held IF ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica of the RF side holds its four TIA inputs at 0.3 V through
1 ohm, runs its LO and reads the mean differential current of both pairs
over 48 LO periods, three times: with no drive, then with each pair held
10 mV apart. The run with no drive takes out the quads' own current. The
entries are the current drawn from each pair, (p - n)/2, per volt on each
pair. The matrix turns with the ring, so it has the complex form i = -Y z
with z = v_I + j v_Q, and its part in conj(z) is under 2e-4 mS at every
corner. Both paths give the same figures to the digits shown.

Run QH1 gave the values below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - y_ii, y_qq (mS)
     - 0.703, 0.703
     - 0.623, 0.624
     - 0.718, 0.718
   * - y_qi, y_iq (mS)
     - 0.529, -0.529
     - 0.388, -0.388
     - 0.547, -0.547
   * - Y in complex form (mS)
     - 0.703 + j0.529
     - 0.624 + j0.388
     - 0.718 + j0.547
   * - Held ratio at 3 MHz, wanted (dB, deg)
     - 0.08, -22.4
     - -0.15, -24.7
     - 0.20, -19.6
   * - Held ratio at 3 MHz, image (dB)
     - -0.73
     - -0.77
     - -0.61
   * - Flatness 3 MHz against 1 MHz, wanted (dB)
     - -0.04
     - -0.23
     - 0.07

The cross term is 62 to 76% of the own term, an angle of 32 to 37 deg
against the 45 deg of a quad whose every path takes the whole charge of the
one before. The ring runs I+, Q-, I-, Q+, so Y turns by a positive angle.
With the TIA input impedance rising with frequency, the held ratio of the
wanted channel at 3 MHz against 10 kHz lies within 0.2 dB of unity, and
that of the image 0.6 to 0.8 dB lower, because the cross term turns the
other way for the image.

12.3 Three-phase conversion and the direct tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion bench runs the replica for the running admittance first,
then the three-phase transient of the whole mixer with the RF phase stepped
twice by +120 deg, and the held IF ratios after it. Runs E5 and E6 gave
the values below, the same in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RF pin amplitude against the source
     - 0.946
     - 0.916
     - 0.949
   * - Three-phase gain, I and Q (dB)
     - 23.09, 23.09
     - 22.46, 22.45
     - 22.13, 22.13
   * - Held IF ratio at 3 MHz, wanted (dB)
     - 0.08
     - -0.15
     - 0.20
   * - Gain at 3 MHz, I and Q (dB)
     - 23.17, 23.17
     - 22.31, 22.30
     - 22.33, 22.33
   * - Gain ratio g
     - 0.9998
     - 0.9996
     - 0.9999
   * - Phase error (deg)
     - 0.011
     - -0.001
     - 0.007
   * - Image rejection from g and phi, and of an equal tone below the LO (dB)
     - 76.7, 77.5
     - 73.5, 74.0
     - 82.9, 83.5
   * - Output offset with the LO running and no RF, I and Q (mV)
     - 0.20, 9.77
     - 0.99, 6.18
     - -0.47, 10.18

The three-phase record gives theta_Q - theta_I = -90 deg within the phase
error shown, as the convention of the routine asks of a correct mixer. The
direct tone at tt (iq_tone, E6) converts 2.403 GHz to 3 MHz with 23.169 dB
on the I path and 23.169 dB on the Q path, 0.003 and 0.001 dB under the
three-phase gain times the held ratio, and its component at -3 MHz of
I + jQ lies 93.8 dB under the one at +3 MHz. The tone lands at +3 MHz, so
the sign of the mode is as section 8 of the datasheet states, and the held
ratio through the 2x2 admittance carries the three-phase figure to 3 MHz
within the 0.5 dB that the review asked.

The mode takes 8.36 mA at tt (iq_current, E6), of which 2.81 mA is the
four pulse generators, against the 9 mA row and the 8.6 mA budget. The
first cut of the pulse generators took 2.56 mA of 8.01 mA, measured before
anything else of the mode was sized. The loop margins are 90.2 deg or more
differential and 76.5 deg or more common mode at the three corners, the
start-up error 9.59 mV at most (slow_cold), the held offset 5.74 mV at
most over five seeds (slow_cold), and the LO at the RF pins -84.2 dBm at
most.

12.4 Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run QM2 gave the model's figures without mismatch, and the nominal runs of
QS1 the whole mixer's at the same commit. The model composes the
short-circuit currents of both quads into clamped TIA inputs with the TIA
pair's transfer through the running admittance.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow_cold
     - fast_hot
   * - Gain of the I path at 3 MHz (dB)
     - model
     - 23.18
     - 22.34
     - 22.34
   * -
     - transistors
     - 23.17
     - 22.31
     - 22.33
   * - Gain of the Q path at 3 MHz (dB)
     - model
     - 23.18
     - 22.35
     - 22.34
   * -
     - transistors
     - 23.17
     - 22.30
     - 22.33
   * - Image rejection (dB)
     - model
     - 92.3
     - 80.2
     - 84.3
   * -
     - transistors
     - 76.7
     - 73.5
     - 82.9

The gains agree within 0.05 dB. Without mismatch the paths are balanced to
a few thousandths of a dB and of a degree in both views, so the image
rejection of 74 to 92 dB measures only what is left of the start-up and the
fit, and the two views need not agree there.

12.5 Image rejection over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run QM1 gave the model's image rejection at five seeds of each corner, and
run QS1 the whole mixer's at the same seeds. Every deck of both places the
mixer first, so each device draws the same mismatch in both. The table
gives the lower of the two readings of section 12.3 (dB).

.. list-table::
   :header-rows: 1

   * - Seed
     - tt, model
     - tt, transistors
     - slow_cold, model
     - slow_cold, transistors
     - fast_hot, model
     - fast_hot, transistors
   * - 1
     - 51.4
     - 51.0
     - 28.4
     - 28.0
     - 55.2
     - 55.6
   * - 2
     - 42.4
     - 42.2
     - 36.3
     - 36.2
     - 43.5
     - 43.2
   * - 3
     - 54.4
     - 53.1
     - 61.6
     - 55.7
     - 57.8
     - 56.0
   * - 4
     - 44.0
     - 44.7
     - 35.3
     - 35.8
     - 46.7
     - 47.5
   * - 5
     - 51.9
     - 53.1
     - 32.6
     - 32.3
     - 47.8
     - 47.8

Below 45 dB the two agree within 0.7 dB. Above it they part by up to 6 dB.
There the image lies 50 to 60 dB under the wanted tone, and the model's
clamped TIA inputs and the whole mixer's start-up leave different residues
of a few thousandths of a dB and of a degree. The worst seed is the same in both:
seed 1 at slow_cold, with the Q path 7.7% above the I path and a phase
error of -1.7 deg in the whole mixer (28.0 dB), against 7.2% and -1.5 deg
in the model (28.4 dB). Both miss the 30 dB row there, and failure note
9.6 traces it to the start of each 25% phase, which the pulse generators'
mismatch moves by up to 2.5 ps at slow_cold. ``make iq-seeds`` itself
ends with an error, because its own row misses at that seed.

12.6 Crossings
~~~~~~~~~~~~~~

Runs QX1 and QX2 held every row of the mode's short benches at the three
crossings. The crossing margin was 124.9, 272.8 and 119.9 mV at fast_low,
ss_bcs and ff_wcs (QX2), the differential and common-mode loop margins at least 99.0 and
77.9 deg, the start-up error at most 8.96 mV (ff_wcs), the offset at most
6.09 mV over five seeds, and the wanted IF flatness from 3 MHz to 1 MHz
within 0.21 dB (ff_wcs, -0.21 dB).

12.7 Running offset of the Q path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LO running and no RF, the Q output sits about 10 mV off zero and
the I output within 1 mV, without mismatch (iq_current at tt: 9.73 and
0.24 mV). The replica shows the same as a current of about -1.9 uA into the
Q pair with no drive, and none with the quad from its schematic, so it
comes from the drawn quad's coupling to its LO lines. The cause was not
traced further. The offset row is taken with the LO held, as for julquad,
so it does not see this, and the current bench prints it.

12.8 Run time
~~~~~~~~~~~~~

Run E6 took 30.2 minutes (1813 s) of wall time on 8 cores, with the
Python environment, the layouts and their extraction included, and run E5
29.8 minutes. The two mixers' configurations run side by side with the four
blocks': julquad's spec check took 1519 s and its faults check 240 s,
julquad_iq's spec check 1635 s and its fault 53 s. The largest shares in
E6, as the summed wall time of each bench's runs while both configurations
share the cores, are these:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed time (s)
     - Longest run (s)
   * - julquad supply
     - 15
     - 7911
     - 603
   * - iq_model
     - 15
     - 4117
     - 315
   * - iq_conversion
     - 3
     - 3019
     - 1104
   * - julquad conversion
     - 3
     - 1739
     - 644
   * - iq_loop
     - 3
     - 1496
     - 546
   * - iq_tone
     - 1
     - 859
     - 859
   * - julquad model
     - 3
     - 857
     - 293

The run sits at the 30 minute aim. Two changes would bring it under with
room. The loop bench of the mode simulates its admittance replica beside
the whole held mixer, three transients of about three minutes each, where
the conversion bench runs the same replica in a deck of its own in 120 s
at tt, and taking the matrix the same way would save most of iq_loop's
1496 s. The model's RF-side deck waits 60 ns for the AC-coupled gates and
the transconductor to settle before its RF steps, most of each run, and a
gate bias that starts the gates at their running level would shorten it.
