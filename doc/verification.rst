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
- run J8, ``signoff run signoff/julquad.toml`` of commit 5d2b96b, the
  sign-off of the skewed LO buffers and the first op-amp drawing, with
  the quad's LO bars swapped between its rows, and run J8L, its leakage
  bench again at commit a409db2 with the LO at the Cc nodes printed.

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
quad's resistance (section 3) and costs conversion gain. These skewed buffers were replaced by balanced ones driving AC-coupled
gates, whose crossing tracks the turn-on voltage (section 14.1).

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

The figures of the quadrature mode come from these runs, on 2026-12-25 and
2026-12-26, all on the configured view of ``signoff/julquad_iq.toml`` (the
quad, op-amp and CMFB from their merged extraction, the rest from
schematics) and all with the pulse generator of a NAND2 and one inverter,
except MM1, QH1, QS1 and E6:

- run Q8, ``signoff run signoff/julquad_iq.toml`` of commit 5d2b96b. Its
  spec check met all 14 rows, and it failed only on the pending list, which
  still held the model's image rejection as open;
- run QH2, ``signoff sim signoff/julquad_iq.toml iq_if_response`` at the
  three corners, of commit a409db2;
- run QM3, ``signoff sim signoff/julquad_iq.toml iq_model`` of commit
  37972c5, whose model deck ran the whole mixer with clamped TIA inputs and
  stepped the RF 50 ns after the LO start; run QM4, the same with the steps
  at 60 ns; and run QM5, ``iq_model`` with ``--samples 0`` of commit
  5d2b96b, whose deck runs the RF side alone;
- run QS2, ``signoff sim signoff/seeds/iq_seeds.toml iq_conversion -j 2``,
  the bench of ``make iq-seeds``, of commit 2911dc4;
- run QX4, ``make crossings`` of commit 2911dc4;
- run MM1, ``make iq-mismatch`` of commit 3033b0f, with the pulse
  generator of a NOR2 and two inverters; run MM2a, the same with the NAND2
  and the first gate-drift estimate, stopped after the tt seeds (failure
  note 9.9); and run MM2, ``make iq-mismatch MISMATCH_JOBS=4`` of commit
  2911dc4;
- runs QH1 (``iq_if_response``) and QS1 (``make iq-seeds``) of commit
  a242dbd, and E6, with the NOR2, whose figures stand beside those of the
  NAND2 below;
- run E7, ``.ci/run`` on a clean clone of commit 8141bf6 with an empty
  HOME, which ended in SIGNOFF PASS for ``signoff/julquad_iq.toml`` and
  repeated the figures of Q8.

12.1 LO phases
~~~~~~~~~~~~~~

The quarter_crossing bench runs the four pulse generators and the RF side
of the mixer with its TIA inputs tied to 0.3 V, settles for 100 LO periods
and records four more (``julquad/quarter.py`` reads them on a 0.02 ps
grid). The crossing is the highest level at which two adjacent gates are
both up, and the gap the share of the period with every gate under
turn-on. Widths are at turn-on. Run QX4 gave the values below, and run Q8
the same at the three corners.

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
     - 643.6
     - 135.5
     - 9.6%
     - 94.1 to 94.2
     - 1.389
     - 0.538
     - 2.22
   * - slow_cold
     - 856.3
     - 666.9
     - 189.5
     - 22.2%
     - 80.9 to 81.3
     - 1.241
     - 0.610
     - 1.63
   * - fast_hot
     - 693.1
     - 556.3
     - 136.8
     - 6.7%
     - 97.1 to 97.2
     - 1.401
     - 0.461
     - 2.63
   * - fast_low
     - 693.1
     - 517.6
     - 175.5
     - 14.1%
     - 89.4 to 89.6
     - 1.222
     - 0.460
     - 2.02
   * - ss_bcs
     - 856.3
     - 666.1
     - 190.3
     - 22.1%
     - 80.9 to 81.3
     - 1.235
     - 0.610
     - 1.63
   * - ff_wcs
     - 693.1
     - 520.0
     - 173.1
     - 14.0%
     - 89.5 to 89.7
     - 1.237
     - 0.460
     - 2.03

Without mismatch ph0 and ph270 are 0.2 to 0.4 ps wider than ph90 and
ph180, since the quad's lo_n bar carries 1.7 fF more load than its lo_p
bar. The highest gate voltage of these six corners is 1.401 V. At ss,
1.32 V and -10 C, which the table does not hold, the gates rise above
1.5 V, under the 1.6 V at which the kit's LV MOS models flag a terminal
pair. The NAND2's pulse starts through its NMOS stack and one inverter, so
it is 12 ps wider at slow_cold than the NOR2's of run E6, and the gap there
falls from 33.4% to 22.2%. The LO takes 2.22 mA at tt against 2.81 mA before.

12.2 Running admittance and held IF ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica of the RF side holds its four TIA inputs at 0.3 V through
1 ohm, runs its LO and reads the mean differential current of both pairs
over 48 LO periods, three times: with no drive, then with each pair held
10 mV apart. The run with no drive takes out the quads' own current. The
entries are the current drawn from each pair, (p - n)/2, per volt on each
pair. The matrix turns with the ring, so it has the complex form i = -Y z
with z = v_I + j v_Q, and its part in conj(z) is under 9e-5 mS at every
corner. Run QH2 gave the values below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Y in complex form (mS)
     - 0.708 + j0.534
     - 0.675 + j0.479
     - 0.712 + j0.540
   * - Held ratio at 3 MHz, wanted (dB, deg)
     - 0.08, -22.4
     - -0.11, -25.3
     - 0.20, -19.5
   * - Held ratio at 3 MHz, image (dB)
     - -0.74
     - -0.86
     - -0.60
   * - Flatness 3 MHz against 1 MHz, wanted (dB)
     - -0.04
     - -0.21
     - 0.07

The cross term is 71 to 76% of the own term. The ring runs I+, Q-, I-,
Q+, so Y turns by a positive angle. With the TIA input impedance rising
with frequency, the held ratio of the wanted channel at 3 MHz against
10 kHz lies within 0.2 dB of unity, and that of the image 0.6 to 0.9 dB
lower, because the cross term turns the other way for the image. The
shorter gap at slow_cold raised its cross term from 0.388 mS (run QH1 of
the NOR2) to 0.479 mS.

12.3 Three-phase conversion and the direct tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion bench runs the replica for the running admittance first,
then the three-phase transient of the whole mixer with the RF phase stepped
twice by +120 deg, and the held IF ratios after it. Run Q8 gave the values
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RF pin amplitude against the source
     - 0.946
     - 0.933
     - 0.948
   * - Three-phase gain, I and Q (dB)
     - 23.11, 23.11
     - 23.38, 23.38
     - 22.13, 22.13
   * - Gain at 3 MHz, I and Q (dB)
     - 23.19, 23.19
     - 23.27, 23.27
     - 22.32, 22.32
   * - Gain ratio g
     - 0.9997
     - 0.9994
     - 0.9999
   * - Phase error (deg)
     - -0.002
     - -0.026
     - 0.003
   * - Image rejection from g and phi, and of an equal tone below the LO (dB)
     - 75.8, 76.5
     - 68.3, 69.2
     - 87.1, 88.2
   * - Output offset with the LO running and no RF, I and Q (mV)
     - -0.030, -0.230
     - -0.024, -0.133
     - -0.058, -0.295

The three-phase record gives theta_Q - theta_I = -90 deg within the phase
error shown. The direct tone at tt (iq_tone, Q8) converts 2.403 GHz to
3 MHz with 23.185 dB on the lower path, and its component at -3 MHz of
I + jQ lies 93.5 dB under the one at +3 MHz, so the tone lands where
section 9 of the datasheet states. Each path converts 0.96 dB more at
slow_cold than with the NOR2 (run E6), where the gap now costs less of
the charge.

The mode takes 7.77 mA at tt (iq_current, Q8), of which 2.22 mA is the
four pulse generators, against the 9 mA row. The loop margins are 90.7 deg
or more differential and 76.5 deg or more common mode at the three corners,
the start-up error 9.59 mV at most (slow_cold), the held offset 7.93 mV at
most over five seeds (slow_cold), and the LO at the RF pins -114.7 dBm at
most.

12.4 Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model composes the short-circuit currents of both quads, from a deck
of the RF side alone whose TIA inputs are clamped at the TIA pair's common
mode, with the TIA pair's transfer through the running admittance at the
wanted and the image IF. Run QM5 gave its figures without mismatch, and run
Q8 the whole mixer's.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow_cold
     - fast_hot
   * - Gain of each path at 3 MHz (dB)
     - model
     - 23.19
     - 23.26
     - 22.35
   * -
     - transistors
     - 23.19
     - 23.27
     - 22.32
   * - Image rejection (dB)
     - model
     - 108.6
     - 90.7
     - 100.1
   * -
     - transistors
     - 75.8
     - 68.3
     - 87.1

The gains agree within 0.03 dB. Without mismatch the paths are balanced to
a few thousandths of a dB and of a degree in both views, so the nominal
image rejection measures only what is left of the start-up and the fit, and
the two views need not agree there.

12.5 Image rejection over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iq-mismatch`` runs the decks of the model at 30 seeds at tt and at
slow_cold, each seed once with all mismatch and once for each block group
with that group's mismatch alone, and the LO bench at 30 seeds at fast_hot
and at fast ff 1.08 V (fast_low). A group's share is the mean square of its
complex error over the mean square with all mismatch. Run MM1 gave the
figures before the pulse start lost a stage, and run MM2 after.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, MM1
     - tt, MM2
     - slow_cold, MM1
     - slow_cold, MM2
   * - Seeds
     - 30
     - 30
     - 30
     - 30
   * - RMS gain error (%)
     - 0.95
     - 0.90
     - 2.98
     - 1.17
   * - RMS phase error (deg)
     - 0.138
     - 0.161
     - 0.533
     - 0.226
   * - RMS complex error (%)
     - 0.98
     - 0.94
     - 3.12
     - 1.24
   * - Share, pulse generators
     - 0.752
     - 1.133
     - 0.740
     - 1.527
   * - Share, quads
     - 0.007
     - 0.005
     - 0.008
     - 0.013
   * - Share, TIA Rf, Cf, Cin
     - 0.239
     - 0.263
     - 0.023
     - 0.148
   * - Share, op-amps, CMFB
     - 0.008
     - 0.009
     - 0.001
     - 0.005
   * - Share, transconductor, Cc, bias
     - 0.022
     - 0.022
     - 0.003
     - 0.020
   * - Worst seed
     - 6
     - 29
     - 1
     - 29
   * - Image rejection, worst seed (dB)
     - 38.37
     - 39.34
     - 28.35
     - 37.29

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst crossing margin over 30 seeds, MM1 (mV)
     - Same, MM2 (mV)
   * - fast_hot
     - 7.9
     - 85.7 (seed 13)
   * - fast_low
     - 75.5
     - 136.3 (seed 13)

With the pulse start through an NMOS stack and one inverter, the rms
complex error at slow_cold fell from 3.12% to 1.24%, under the 3.5% budget
and now close to tt's 0.94%, and the worst of 30 seeds rose from 28.35 to
37.29 dB. The pulse generators still hold the largest share at both
corners, and the TIA passives the next. The share is the mean square of a
group's complex error over the mean square with all mismatch. The runs of
one group draw their devices' mismatch afresh, not as in the run with all
of it (seed 1 at tt: -0.63% gain error with all mismatch, -1.01% from the
pulse generators alone and +0.89% from the passives alone), so each share
is an estimate of its own over 30 seeds, and the shares need not sum to 1:
they sum to 1.43 at tt and 1.71 at slow_cold in MM2, and to 1.03 and 0.78
in MM1. A ratio of two mean squares over 30 seeds of a two-component error
lies within 0.6 to 1.7 times its true value 19 times in 20, so the shares
rank the groups but do not split the error to better than that. With the
NOR2, one seed at fast_hot left only 7.9 mV of crossing margin (MM1); the
NAND2 leaves 85.7 mV at fast_hot and 136.3 mV at fast_low over 30 seeds.
The gate bias did not change, so the held switches stay off as before.

Run Q8 gave the model's image rejection at the five seeds of each corner of
the sign-off, and run QS2 the whole mixer's at the same seeds. Every deck of
both places the mixer first, so each device draws the same mismatch in
both. The table gives the lower of the two readings of section 12.3 (dB).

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
     - 46.9
     - 47.3
     - 43.4
     - 43.6
     - 49.3
     - 49.7
   * - 2
     - 44.0
     - 43.9
     - 46.7
     - 45.2
     - 43.9
     - 44.2
   * - 3
     - 53.5
     - 53.6
     - 49.6
     - 50.0
     - 49.7
     - 50.6
   * - 4
     - 56.3
     - 58.6
     - 45.5
     - 45.8
     - 64.9
     - 65.8
   * - 5
     - 55.1
     - 56.0
     - 43.5
     - 42.7
     - 51.1
     - 52.2

The whole mixer's worst seed is 42.7 dB at slow_cold (seed 5), 43.9 dB at
tt (seed 2) and 44.2 dB at fast_hot (seed 2), and the model's 43.4, 44.0
and 43.8 dB. At each corner's worst seed of the whole mixer the two views
agree within 0.7 dB, and over all fifteen seeds within 2.3 dB, the largest
gaps lying where the image is 45 to 60 dB under the wanted tone. Against
run QS1 of the NOR2 at the same seeds, the whole mixer's worst at
slow_cold rose from 28.0 to 42.7 dB.

12.6 Crossings
~~~~~~~~~~~~~~

Run QX4 held every row of both modes' short benches at the three
crossings and the three corners. In the quadrature mode the crossing margin
was at least 135.5 mV (tt), the differential and common-mode loop margins
at least 90.7 and 76.5 deg, the start-up error at most 9.59 mV
(slow_cold) and the held offset at most 7.93 mV over five seeds. julquad's
rows held as well: LO crossing margin at least 87.1 mV (slow_cold, 89.7 mV
in run X1 before the quad's LO bars were swapped), IF flatness within
0.88 dB (ff_wcs), loop margins at least 84.0 and 59.3 deg, start-up error
at most 9.59 mV and offset at most 5.17 mV over five seeds. The run took 595 s of wall time and 35 CPU-minutes.

12.7 Running offset
~~~~~~~~~~~~~~~~~~~

Before the quad's LO bars were swapped, the Q output sat 9.73 mV off zero
with the LO running and no RF at tt, the I output 0.24 mV, and julquad's
output 2.80 mV, from the drawn quad's unequal couplings of its LO lines to
its inputs (failure note 7.3). The row iq_running_offset takes the offset
term that the three-phase fit of iq_conversion solves for, in mV at every
corner, with no run of its own: at most 0.295 mV (Q path, fast_hot) in run
Q8, against 25 mV. Over the fifteen seeds of run QS2 it is at most
10.26 mV (fast_hot, seed 5), with the TIAs' own offsets. The current benches print the offset at tt: -0.272 mV on Q and
0.002 mV on I (iq_current, Q8), and -0.076 mV for julquad (current, run
J8). The leakage benches print the differential LO at the
Cc nodes: 24 uV at tt for this mode, and 11.8, 23.1 and 8.6 uV at tt,
slow_cold and fast_hot for julquad (run J8L).

13. Cost of CI
--------------

13.1 CPU time and largest shares
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` prints the user and system time of all its children on its
last lines. Run E11, ``.ci/run`` on a clean clone of commit acc596e with an
empty HOME on an otherwise idle machine, took 96.3 CPU-minutes (95.3 user, 1.0 system) and
18.9 minutes of wall time on 8 cores, with the Python environment, the
layouts and their extraction included, against the budget of 100. Run E7
took 94.4 CPU-minutes before the model of the quadrature mode and the new
op-amp, which took run E9 to 102.9, and the shorter records of section
13.3 brought it back. Run E10, of the same commit as E11, took 100.5
CPU-minutes while three level runs of ``make compression`` shared the
cores. Run E12, the same on commit b5d6b08, whose Python only shares the
readers of the RF side's noise and of whole periods between modules, gave
every figure of E11 and printed 100.5 CPU-minutes in 18.9 minutes on the
same idle machine. Runs of the same work thus spread by about 4%, and the
budget of 100 is met by E11 but not by E12, so CI needs a further saving. ``make cost``, which CI calls, sums each bench's runs from the
configurations' folders; the largest shares of E11 are these.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Seconds
     - Longest run (s)
     - Share
     - Seconds from
   * - julquad_iq
     - iq_conversion
     - 3
     - 1991
     - 761
     - 29.2%
     - CPU
   * - julquad
     - supply
     - 15
     - 710
     - 55
     - 10.4%
     - wall
   * - julquad_iq
     - iq_model
     - 15
     - 614
     - 50
     - 9.0%
     - CPU
   * - julquad_iq
     - iq_tone
     - 1
     - 554
     - 554
     - 8.1%
     - wall
   * - julquad, tail mirror fault
     - model
     - 3
     - 405
     - 140
     - 5.9%
     - CPU
   * - julquad
     - model
     - 3
     - 404
     - 140
     - 5.9%
     - CPU
   * - julquad_iq
     - quarter_crossing
     - 3
     - 302
     - 102
     - 4.4%
     - wall
   * - julquad
     - tone
     - 1
     - 292
     - 292
     - 4.3%
     - wall

The 27 benches and fault runs sum to 6831 s.

The seconds are the summed ngspice CPU of a command bench's runs, where
its runs record it, and otherwise each run's wall time from its command
line to its last file, while the configurations share the cores. The
quadrature three-phase is the largest share, since its record stays whole
(section 13.2).

13.2 Records side by side
~~~~~~~~~~~~~~~~~~~~~~~~~

Each change that made a bench cheaper was kept only where its figures
stayed with those of the bench that it replaced, on the same design.

- julquad's supply bench took its conversion gain from a whole three-phase
  run at each of its fifteen runs; it now takes it from the clamped
  short-circuit current of the RF side times the held transimpedance. The
  conversion and model benches take the gain from a settling fit over
  steps 60 ns apart instead of whole 170 ns windows, and the replicas of
  the running quad run in decks of their own. Run B1 ran the conversion,
  model and supply benches of commit eac1a49, before these changes, on the
  design of E7 (the quad drawing of commit 178a7de), and E7 the new ones.
- The quadrature model's RF-side deck runs the RF side alone into clamps,
  with its RF steps 60 ns after the LO, where each gate's LO-period mean is
  within 0.1 mV of its final value (largest estimate 0.074 mV in run Q8).
  Run QM4 ran the earlier deck, the whole mixer with clamped TIA inputs,
  at the same commit as the pulse generator of Q8.
- The quadrature three-phase kept its whole record: shorter records moved
  the nominal image rejection under 62 dB at slow_cold (failure note 5.8).
- The quadrature loop bench runs its replica of the running admittance in
  a deck of its own, as the conversion bench does.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner, seed
     - Before (B1)
     - After (E7)
     - Difference
   * - Supply rejection at 1 MHz (dB)
     - tt, 1
     - 90.42
     - 90.38
     - -0.04
   * -
     - tt, 2
     - 81.85
     - 81.81
     - -0.03
   * -
     - tt, 3
     - 74.73
     - 74.68
     - -0.05
   * -
     - tt, 4
     - 70.98
     - 70.95
     - -0.03
   * -
     - tt, 5
     - 79.21
     - 79.23
     - +0.01
   * -
     - slow_cold, 1
     - 80.16
     - 80.12
     - -0.05
   * -
     - slow_cold, 2
     - 73.98
     - 73.90
     - -0.08
   * -
     - slow_cold, 3
     - 67.82
     - 67.74
     - -0.08
   * -
     - slow_cold, 4
     - 64.31
     - 64.26
     - -0.05
   * -
     - slow_cold, 5
     - 71.32
     - 71.27
     - -0.05
   * -
     - fast_hot, 1
     - 96.28
     - 96.29
     - +0.01
   * -
     - fast_hot, 2
     - 85.17
     - 85.22
     - +0.05
   * -
     - fast_hot, 3
     - 75.88
     - 75.93
     - +0.04
   * -
     - fast_hot, 4
     - 71.98
     - 71.99
     - +0.01
   * -
     - fast_hot, 5
     - 80.85
     - 81.00
     - +0.15
   * - Conversion gain at 3 MHz (dB)
     - tt
     - 25.082
     - 25.088
     - +0.006
   * -
     - slow_cold
     - 25.716
     - 25.756
     - +0.040
   * -
     - fast_hot
     - 23.400
     - 23.418
     - +0.018
   * - Model against transistors (dB)
     - tt
     - 0.155
     - 0.161
     - +0.006
   * -
     - slow_cold
     - 0.289
     - 0.329
     - +0.040
   * -
     - fast_hot
     - 0.078
     - 0.095
     - +0.018

Every supply seed stays within 0.15 dB of its earlier figure, the
conversion gain within 0.04 dB and the model's agreement within 0.04 dB.
The quadrature model's image rejection from the RF side alone (Q8) against
the earlier deck (QM4) at the same seeds, and without mismatch (QM4 and
QM5), in dB:

.. list-table::
   :header-rows: 1

   * - Seed
     - tt, QM4
     - tt, Q8
     - slow_cold, QM4
     - slow_cold, Q8
     - fast_hot, QM4
     - fast_hot, Q8
   * - 1
     - 46.83
     - 46.85
     - 43.31
     - 43.35
     - 49.32
     - 49.33
   * - 2
     - 44.00
     - 44.01
     - 46.60
     - 46.67
     - 43.84
     - 43.85
   * - 3
     - 53.45
     - 53.50
     - 49.62
     - 49.63
     - 49.75
     - 49.74
   * - 4
     - 56.24
     - 56.32
     - 45.58
     - 45.54
     - 64.70
     - 64.91
   * - 5
     - 55.13
     - 55.09
     - 43.47
     - 43.45
     - 51.17
     - 51.11
   * - nominal
     - 95.7
     - 108.6
     - 83.1
     - 90.7
     - 92.9
     - 100.1

Every seed stays within 0.21 dB, and the nominal stays above 83 dB at every
corner.

13.3 Shorter replica and starts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model of the quadrature mode and the new op-amp took CI to 102.9
CPU-minutes in run E9. The replica of julquad's running quad now settles
for 10 ns and averages 24 LO periods instead of 20 ns and 48, the supply
bench's running transient starts its first window after 10 ns instead of
20 ns, and the two current benches settle for 50 ns instead of 100 ns. Run
B2 ran the changed benches of commit acc596e on the circuits of E9 (the
replica alone at every corner, then with the shorter start at every seed),
and the table gives the largest differences against E9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs compared
     - Largest difference
   * - Running quad resistance (ohm)
     - 3 corners
     - +4.9 at slow_cold (804.7 against 799.8)
   * - IF response, 3 MHz against 1 MHz (dB)
     - 3 corners
     - +0.002
   * - Conversion gain at 3 MHz (dB)
     - 3 corners
     - +0.002
   * - Supply rejection at 1 MHz (dB)
     - 15 seeds
     - +0.098 (slow_cold, seed 3)
   * - Supply current, julquad (mA)
     - tt
     - +0.0001
   * - Supply current, julquad_iq (mA)
     - tt
     - +0.0008
   * - Running offset, julquad and julquad_iq (mV)
     - tt
     - +0.008

The quadrature replica and the quadrature LO bench keep their records,
because their shorter forms moved the image rejection and read the crossing
margin high (failure notes 5.11 and 5.12). The LO leakage benches were run
from 20 ns instead of 40 ns too, and read 0.3 to 0.9 dB more leakage, so
they keep their start as well.

14. Margins of both modes
-------------------------

The runs of this section are these:

- run E9, ``.ci/run`` on a clean clone of commit 3577507 with an empty
  HOME, which ended in SIGNOFF PASS for both modes and the four drawn
  blocks;
- runs E10 and E11, the same on clean clones of commit acc596e, whose
  benches take the shorter records of section 13.3. Both ended in SIGNOFF
  PASS and repeated every figure of E9 that this section gives;
- run X2, ``signoff sim signoff/crossings/crossings.toml lo_crossing`` of
  the same commit, at the three sign-off corners and the three crossings;
- run L2, ``signoff sim signoff/julquad.toml lo_crossing --corner slow_cold
  --at vdd=1.32`` of commit 4979511, the LO drive at ss, 1.32 V and -10 C;
- run M2, ``signoff sim signoff/julquad.toml model`` of commit 5af8d14 at
  the three corners, whose circuits are those of E9;
- run C2, the four benches of ``make compression`` of commit 3577507,
  started side by side;
- run X3, ``make crossings`` of commit acc596e, each block's shortest
  bench of both modes at the three sign-off corners and the three
  crossings.

14.1 LO drive that tracks turn-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each LO buffer drives its two switch gates through 0.22 pF, and 6.9 kohm
returns them to vlo, which a replica switch in the bias block sets above
the switch turn-on voltage. The replica's source follows a copy of the vref
leg, as the quad's sources follow the TIA inputs. The buffers have equal
rise and fall, so the phases cross near the gates' mean, vlo. The LO bench
ties the quad and its turn-on replica to the bias block's vref (failure
note 3.8) and prints the crossing, the gates' range and the LO current.
The table gives run X2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-on (mV)
     - vref (mV)
     - vlo (mV)
     - Margin (mV)
     - Skew (mV)
     - Gate top (mV)
     - Gate bottom (mV)
     - LO current (mA)
   * - tt
     - 779.0
     - 299.9
     - 875.6
     - 92.4
     - 1.0
     - 1298.4
     - 462.8
     - 1.00
   * - slow_cold
     - 883.3
     - 324.5
     - 953.6
     - 66.0
     - 1.2
     - 1357.7
     - 569.8
     - 0.90
   * - fast_hot
     - 665.3
     - 275.1
     - 773.2
     - 125.1
     - 20.8
     - 1212.3
     - 323.4
     - 1.10
   * - fast_low
     - 662.2
     - 272.4
     - 767.1
     - 116.1
     - 14.0
     - 1126.7
     - 403.1
     - 0.90
   * - ss_bcs
     - 819.1
     - 266.3
     - 905.3
     - 80.5
     - -0.4
     - 1283.8
     - 545.3
     - 0.87
   * - ff_wcs
     - 728.6
     - 331.8
     - 829.5
     - 112.6
     - 14.9
     - 1214.0
     - 444.3
     - 0.93

The margin spans 66.0 to 125.1 mV over the six corners, where the skewed
buffers of run E1 gave 89.7 to 452 mV at the three sign-off corners (section
5). Most of the excess at the fast corners is the buffers' own skew of 14
to 21 mV. The gate top is highest where vlo is, at ss, 1.32 V and -10 C:
1460.5 mV in run L2, where the crossing margin is 90.7 mV. The gate top's
bound, 1.5 V, is the project's own, under the 1.6 V at which the kit's LV
MOS models flag a terminal pair (failure note 3.9). With the LO held, the
held benches set the zero-volt sources in the gate returns (vhold_d,
vhold_x) so that the on phase's gates sit at vdd and the off phase's at
vss, as with the rail-to-rail buffers, and each fails its run when a gate
is off its rail.

The shorter overlap raised the running quad's resistance at fast_hot from
360 to 872 ohm, and at tt from 568 to 855 ohm (model bench, runs E3 and
E9). With the op-amp of section 14.2 as well, the conversion gain rose by
0.7 dB at tt and 1.5 dB at fast_hot, and the LO buffers draw 1.00 mA at
tt against 1.53 mA before.

14.2 Op-amp first stage
~~~~~~~~~~~~~~~~~~~~~~~

The first-stage loads are 80 um by 2 um, with drivers of 120 um by 2 um,
so the loads mirror into the drivers at one length over the corners
(failure notes 4.5 to 4.8). A 0.5 pF MIM capacitor across each sense
resistor keeps the load gates' pole above the common-mode crossover, and
the zero resistor is 8 um long. Every finger is at most 10 um wide in the
schematic and the drawing alike (failure note 7.4). The table gives run E9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - TIA loop phase margin, julquad (deg)
     - 74.5
     - 67.0
     - 64.5
   * - CMFB loop phase margin, julquad (deg)
     - 66.5
     - 71.5
     - 62.1
   * - TIA loop phase margin, both TIAs of julquad_iq (deg)
     - 83.1
     - 70.4
     - 81.9
   * - CMFB loop phase margin, both TIAs of julquad_iq (deg)
     - 84.9
     - 89.4
     - 80.5
   * - Start-up error of the input common mode (mV)
     - 0.87
     - 7.89
     - 5.44
   * - TIA's worst output intercept (V)
     - 14.2
     - 10.1
     - 12.7
   * - In-band IIP3, model (dBm)
     - 4.14
     - -0.31
     - 3.97
   * - Op-amp's open-loop DC gain with its load (dB)
     - 52.2
     - 52.8
     - 50.8

Both loop margins stay above their rows with at least 9.5 deg to spare,
and the input common mode stays within its range of 0.2 to 0.4 V in every
bench that prints it. The TIA's output intercept rose from 9.4, 9.0 and
5.0 V (run E3) with the longer loads, and the model's intercept with it.

14.3 Input noise
~~~~~~~~~~~~~~~~

The model of run E9 gives 2.69, 2.64 and 2.92 nV/rtHz at tt, slow_cold and
fast_hot, where run J8 gave 3.55, 2.92 and 5.10 nV/rtHz, so the stretch row
is met at every corner. The tracking crossing alone gave 3.16 nV/rtHz at
fast_hot with the old loads, and the loads alone 4.37 nV/rtHz with the old
crossing (failure notes 8.5 and 8.6). The row counts one sideband at each
LO harmonic, as the quadrature receiver does. Read as a lone real path,
which folds both sidebands, julquad gives 3.26, 3.14 and 3.54 nV/rtHz.

14.4 Model of the quadrature mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion bench of the quadrature mode fits the model of the mode from
three short block decks and compares it with the three-phase record that
it simulates anyway, so the comparison costs no second long transient.

- The switching function of each phase comes from the four gate waveforms
  of the three-phase record, read through one switch's conductance sweep
  (``benches/model_iq/switch.inc``). While every switch is off, the Cc
  nodes hold the current, and the phase that turns on next takes it, so
  each path's window runs from the end of the previous phase to its own
  end.
- a1 and a3 come from the RF side with ph0 held at the pulses' peak, the
  other gates at the level between pulses, and the Q inputs clamped
  (``rf_held.inc``, failure note 9.10).
- The TIA pair runs with the running 2x2 admittance at its inputs
  (``tia.inc``) for its transfer, its third-order term from two-tone
  transients and its .noise. Each own term of the admittance is a noisy
  resistor of 1/y, the switched Cc nodes' kT/C noise, and each cross term
  a noiseless transconductance.

The table gives the model's figures of run E9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Conversion factor abs(c1)/2 of each path (sqrt(2)/pi = 0.450)
     - 0.4502
     - 0.4502
     - 0.4502
   * - Folding weights at 3 fLO - fIF and 5 fLO + fIF
     - 0.111, 0.040
     - 0.111, 0.040
     - 0.111, 0.040
   * - abs(a1) with ph0 held (mS)
     - 6.21
     - 6.06
     - 6.12
   * - RF side's own intercept (dBm)
     - 18.1
     - 16.8
     - 18.9
   * - abs(Z) of the I TIA at 3 MHz (kohm)
     - 5.06
     - 5.45
     - 4.63
   * - Op-amp noise gain with the running admittance
     - 5.60
     - 5.71
     - 5.20
   * - Gain of the I path, model and transistors (dB)
     - 23.46, 23.38
     - 23.86, 23.44
     - 22.56, 22.56
   * - In-band IIP3 of the I and Q paths (dBm)
     - 6.52, 6.52
     - 3.85, 3.85
     - 6.56, 6.56
   * - Input noise at 1 MHz, complex output, RF side and TIAs (nV/rtHz)
     - 2.45 (1.87, 1.58)
     - 2.29 (1.75, 1.47)
     - 2.68 (2.03, 1.75)

The model reads 0.43 dB high at slow_cold, where no switch is on for 22%
of the period, because it hands the charge of the gap to the next phase
without loss. For the same reason its folding weights are those of ideal
25% windows, which errs toward more folded noise. The TIA noise of I + jQ
is the mean of the two paths' .noise, without their correlation through the
cross admittance, a few percent at 1 MHz. No row asks the model to change
the quadrature mode's Rf or swing.

14.5 Compression
~~~~~~~~~~~~~~~~

``make compression`` runs four command benches, each at the three corners
(``julquad/compression.py``). The single-tone bench steps a tone at
fLO + 3 MHz through six levels from -40 dBm, and the desensitisation bench
steps an interferer at fLO + 4 MHz through five levels beside a -45 dBm
tone at fLO + 1 MHz. Each level is a whole-mixer transient of its own, the
first 150 ns for the start and then one period of the wanted IF (333 ns
or 1 us), a whole number of periods of every tone, so the pins and each IF
output are read by a fit over whole periods. The levels bracket each
mode's 1 dB point at tt, and a corner whose gain never falls 1 dB fails
instead of reading short. Its tests cover a record of known gains, a
single tone read as its own wanted tone, the lower of two outputs in both
orders, a window off whole periods and a missing, short or garbled record.

Run C2 gave the figures of section 10 of the datasheet. The single-tone
1 dB point is -16.9, -18.6 and -16.6 dBm for julquad and -14.6, -15.2 and
-14.3 dBm for each path of julquad_iq at tt, slow_cold and fast_hot, so the
quadrature mode meets its bound of -20 dBm with its present Rf and each
path at 22.5 dB or more. The interferer that costs the 1 MHz tone 1 dB lies
1.6 to 2.4 dB under the single-tone point in both modes. C2 took
12.8 CPU-hours over 66 level runs, and 1 hour 45 minutes of wall time on 8
cores that it shared with other runs, which inflates both. A level at
-10 dBm in the quadrature mode took up to an hour of CPU alone, because the
simulator's step shrinks as the outputs clip.

14.6 Crossings
~~~~~~~~~~~~~~

Run X3 met every row of the short benches at the three crossings as well
as at the sign-off corners. The table gives the worst of the six corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of six corners
     - Corner
   * - LO crossing above switch turn-on (mV)
     - 66.0
     - slow_cold
   * - Highest switch gate voltage (mV)
     - 1357.7
     - slow_cold
   * - IF response, 3 MHz against 1 MHz (dB)
     - -0.64
     - ff_wcs
   * - Differential IF offset, worst seed (mV)
     - 4.32
     - slow_cold
   * - TIA loop phase margin (deg)
     - 64.2
     - fast_low
   * - CMFB loop phase margin (deg)
     - 61.2
     - ss_bcs
   * - Start-up, input common mode against vref (mV)
     - 7.89
     - slow_cold
   * - Quadrature phases crossing under turn-on (mV)
     - 135.5
     - tt
   * - Quadrature offset, LO held, worst seed (mV)
     - 5.95
     - slow_cold
   * - Quadrature TIA and CMFB margins (deg)
     - 70.4, 78.0
     - slow_cold, ss_bcs

The TIA input common mode lies between 0.26 V (ss_bcs) and 0.33 V (ff_wcs)
in the loop bench at the crossings, inside its range of 0.2 to 0.4 V, and
the outputs between 0.51 and 0.66 V.

