.. ===========================================================================
.. datasheet.rst  julquad 2.4 GHz current-mode receive mixer
.. ===========================================================================

julquad datasheet
=================

1. Description
--------------

julquad is a 2.4 GHz current-mode receive mixer for the low-IF Bluetooth LE
radio of a wearable patch chip, in IHP SG13G2 with sg13_lv MOS, rppd
resistors and cap_cmim capacitors. It converts the differential LNA output
to a differential IF of 0.5 to 3 MHz with about 25 dB of conversion gain,
and runs on 1.08 to 1.32 V from -10 to 70 C with 4.8 mA.

A pseudo-differential pair of split-gate CMOS inverters turns the RF voltage
into a current. Each inverter's NMOS is mirrored from the 20 uA reference
and its PMOS gate is self-biased from the inverter's own output. MIM
capacitors (Cc, 3 pF) couple the current into a passive NMOS double-balanced
quad, which a pair of CMOS inverter buffers switches. Each buffer drives its
switch gates through 0.22 pF, and 6.9 kohm returns the gates to the level of
a replica switch in the bias block, so the two LO phases cross 66 to 125 mV
above the switch turn-on voltage at every corner, and the phases overlap
as briefly at fast_hot as at tt.
The quad commutates the current into the virtual grounds of a fully
differential two-stage Miller TIA with 2.7 kohm and 5 pF feedback. A
continuous-time CMFB holds the TIA inputs, and with them the quad, at 0.3 V,
so the switches keep their overdrive at 1.08 V. Level-shift sinks at the TIA
inputs lift the outputs to about 0.6 V.

::

                 Cin (two a side)     Cc                          Rf || Cf
  rf_p ──┤├──[ inverter ]──┤├──┐   ┌──────────────┐   ┌───────────┬────── if_p
                               ╞═══╡ switch quad  ╞═══╡ tia_opamp │
  rf_n ──┤├──[ inverter ]──┤├──┘   └──────────────┘   └───────────┴────── if_n
                                      ▲        ▲          ▲  sinks at the inputs
  lo_p ──[ lo_buffer ]──┤├────────────┘        │        [cmfb] senses the inputs
  lo_n ──[ lo_buffer ]──┤├─────────────────────┘
                           gates returned to a replica switch's level
  ibias ──[ bias ]── inverter NMOS, op-amp, sinks, CMFB, 0.3 V reference

2. Ports
--------

The top level ``julquad`` in ``spice/julquad.spice`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Connection in the testbenches
   * - rf_p, rf_n
     - in
     - AC-coupled inside
     - 100 ohm differential source, no DC
   * - lo_p, lo_n
     - in
     - 0 to vdd square wave
     - 50 ohm each, complementary, 30 ps edges
   * - if_p, if_n
     - out
     - common mode about 0.6 V
     - 10 kohm in parallel with 2 pF each to vss
   * - ibias
     - in
     - about 0.57 V
     - 20 uA from a source at vdd
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below. The three
corners of the sign-off are tt (typical MOS and passives, 1.2 V, 27 C),
slow_cold (ss MOS, wcs passives, 1.08 V, -10 C) and fast_hot (ff MOS, bcs
passives, 1.32 V, 70 C).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -10
     - 27
     - 70
     - C
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - LO frequency
     -
     - 2.4
     -
     - GHz
   * - IF band
     - 0.5
     -
     - 3
     - MHz
   * - RF level a tone for the intercept to hold (section 5)
     -
     -
     - -32
     - dBm

4. Performance
--------------

The table gives each row of the specification at each corner on the views
that the sign-off judges. The extracted view simulates the drawn quad, LO
buffers, TIA op-amp and CMFB from their extraction with parallel fingers
merged, and the transconductor and bias block from their schematics. The
model view is the Python model of section 6, fitted from block simulations
of the extracted view at the same corner. Rows over mismatch give the worst
of five fixed seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 10 10 10 10

   * - Row
     - Limit
     - View
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - Conversion gain at a 3 MHz IF (dB)
     - at least 18
     - extracted
     - 25.80
     - 26.32
     - 24.92
     - E10
   * - 2.403 GHz tone to 3 MHz (dB)
     - at least 18
     - extracted
     - 25.70
     - not run
     - not run
     - E10
   * - IF response, 3 MHz against 1 MHz (dB)
     - within 1.5
     - extracted
     - -0.36
     - -0.52
     - -0.22
     - E10
   * - Supply rejection at 1 MHz, worst seed (dB)
     - at least 34
     - extracted
     - 91.17
     - 86.88
     - 92.05
     - E10
   * - Differential IF offset, worst seed (mV)
     - at most 25
     - extracted
     - 3.64
     - 4.32
     - 3.00
     - E10
   * - TIA loop phase margin (deg)
     - at least 55
     - extracted
     - 74.46
     - 67.03
     - 64.53
     - E10
   * - CMFB loop phase margin (deg)
     - at least 50
     - extracted
     - 66.46
     - 71.47
     - 62.09
     - E10
   * - Start-up, input common mode against vref (mV)
     - at most 20
     - extracted
     - 0.87
     - 7.89
     - 5.44
     - E10
   * - Start-up, transconductor outputs (mV)
     - at most 20
     - extracted
     - 0.0001
     - 0.0004
     - 0.0002
     - E10
   * - Supply current (mA)
     - at most 7
     - extracted
     - 4.79
     - not run
     - not run
     - E10
   * - In-band IIP3 into 100 ohm (dBm)
     - at least -10
     - model
     - 4.14
     - -0.31
     - 3.97
     - E10
   * - Model less transistors, conversion gain (dB)
     - at most 1 in magnitude
     - model
     - -0.16
     - -0.68
     - -0.05
     - E10
   * - Input noise at a 1 MHz IF, stretch (nV/rtHz)
     - at most 4
     - model
     - 2.69
     - 2.64
     - 2.92
     - E10
   * - LO leakage at the RF pins, stretch (dBm)
     - at most -60
     - extracted
     - -120.63
     - -120.78
     - -120.52
     - E10
   * - LO crossing above switch turn-on, own row (mV)
     - at least 50
     - extracted
     - 92.38
     - 66.01
     - 125.05
     - E10
   * - Highest switch gate voltage, own row (mV)
     - at most 1500
     - extracted
     - 1298.4
     - 1357.7
     - 1212.3
     - E10

Run E10 is ``.ci/run`` on a clean clone of commit acc596e with an empty
HOME, whose ``signoff run signoff/julquad.toml`` ended in SIGNOFF PASS. The
tone row and the supply current are bounded at tt only.

The input noise row counts one sideband at each LO harmonic, as the
quadrature receiver sees it, whose complex filter removes the image band.
``julquad`` used alone is a real path and folds both sidebands, which
doubles the RF side's share. The table gives both figures from the model of
run E10.

.. list-table::
   :header-rows: 1

   * - Input noise at a 1 MHz IF (nV/rtHz)
     - tt
     - slow_cold
     - fast_hot
   * - Quadrature receiver, one sideband a harmonic (the row)
     - 2.69
     - 2.64
     - 2.92
   * - Lone real path, both sidebands
     - 3.26
     - 3.14
     - 3.54
   * - RF side's share, one sideband
     - 1.84
     - 1.70
     - 2.00
   * - TIA's share
     - 1.97
     - 2.01
     - 2.13

The schematic view, in which every block is simulated from its schematic
with estimated wire loads, was last run on the design before the LO drive
and the op-amp's first stage changed (runs S2 and MS1 of the verification
runs), and it is not repeated here.

5. Curves
---------

The curves below are made by ``julquad/datasheet.py`` (``make curves``)
from run E9, from the model fitted at each corner and the
transistors' conversion gain that the same bench simulates. Run E9 is
``.ci/run`` on a clean clone of commit 3577507, whose model and conversion
figures run E10 repeated to within 0.003 dB.

.. figure:: datasheet/gain.png

   Conversion gain against IF. Lines are the model, points the
   transistors' three-phase conversion gain at 3 MHz.

.. figure:: datasheet/if_response.png

   Held-LO IF response, driven at the TIA inputs through the running
   quad's resistance, relative to 10 kHz. The IF band is shaded.

.. figure:: datasheet/iip3.png

   In-band IIP3 from the model against the IF of the IM3 product, with the
   RF side's and the TIA's third-order terms added in phase.

.. figure:: datasheet/two_tone.png

   Output spectrum of the model for two tones at fLO + 1.5 MHz and
   fLO + 2.25 MHz, -32 dBm each, with the TIA's worst intercept as a static
   output cubic. The corners are drawn side by side at each line.

.. figure:: datasheet/noise.png

   Input noise against IF, an estimate from .noise with folding from 3 fLO
   and 5 fLO. Solid lines count one sideband at each harmonic, as the row
   does, and dash-dot lines both, as for a lone real path. Dashed lines
   are the TIA's share and dotted lines the RF side's.

The intercept holds for the small-signal range. At -26 dBm a tone the
outputs clip at every corner, so the whole-mixer two-tone run uses -38 and
-32 dBm.

6. Model
--------

The model is ``julquad/model.py``, with its blocks fitted by
``julquad/switching.py``, ``julquad/rf_side.py`` and ``julquad/tia.py``
from the decks under ``benches/model``. The command bench ``model``
(``julquad/model_bench.py``) simulates the blocks at the bench's corner on
the views that the sign-off judges, fits them, runs the model and simulates
the three-phase conversion again for its own comparison.

- The switching deck runs the RF side with its LO and holds the TIA inputs
  10 mV apart at 0.3 V. The gate waveforms at the quad and a DC sweep of one
  switch give s(t) = (g(v_d) - g(v_x)) / (g(v_d) + g(v_x)), the share of the
  Cc current that reaches each TIA input, and its Fourier weights c1, c3
  and c5. The mean current gives the running quad's resistance.
- The RF-side deck holds the LO and measures the current that reaches the
  TIA inputs through Cc and the held quad, with the whole TIA in place,
  against the RF pin voltage at fLO at three levels. A fit of
  I/A = a1 + (3/4) a3 A^2 gives a1 and a3. The same deck gives the TIA's
  transimpedance Z(f) from 10 kHz to 10 MHz with the running resistance
  across the TIA inputs, and the noise of the delivered current at fLO,
  3 fLO and 5 fLO.
- The TIA deck runs the TIA alone with the running resistance at its inputs
  and the full IF load. Two-tone transients at the output swing of -38 and
  -32 dBm a tone put IM3 products at 0.5 to 3 MHz, each giving an output
  intercept. Its .noise gives the TIA's output noise, after a check that
  the rppd resistors make 4kTR.

The model converts a tone at the pins in the time domain: the RF current
``abs(a1) v + a3 v^3`` is multiplied by s(t) and filtered by Z(f). The
intercept at each IM3 product adds the RF side's term
``(3/4) abs(a3/a1) A^2`` and the TIA's ``(G A / OIP3)^2`` in phase, and the
worst product sets the row. Input noise is
the RF side's density at fLO, 3 fLO and 5 fLO weighted by 1, ``abs(c3/c1)^2`` and
``abs(c5/c1)^2``, one sideband at each, as in the quadrature receiver whose
complex filter removes the image, plus the TIA's output noise referred
through the whole gain. The running resistance stays noisy in the TIA's
.noise, because it comes mostly from the LO overlap, whose switches make
the noise of their mean conductance.

The table gives the fitted values of run E10, the same as those of E9.

.. list-table::
   :header-rows: 1

   * - Fitted value
     - tt
     - slow_cold
     - fast_hot
   * - Conversion factor abs(c1)/2 (2/pi = 0.637)
     - 0.6353
     - 0.6331
     - 0.6359
   * - Folding weights abs(c3/c1)^2, abs(c5/c1)^2
     - 0.107, 0.036
     - 0.102, 0.031
     - 0.109, 0.038
   * - Running quad resistance (ohm)
     - 855
     - 800
     - 872
   * - abs(a1), current into the TIA per pin volt (mS)
     - 6.17
     - 5.81
     - 6.13
   * - RF side's own intercept (dBm)
     - 21.2
     - 5.1
     - 19.4
   * - TIA's worst output intercept (V)
     - 14.2
     - 10.1
     - 12.7
   * - abs(Z) at 3 MHz (kohm)
     - 4.89
     - 5.20
     - 4.49
   * - Input noise, RF side and TIA (nV/rtHz)
     - 1.84, 1.97
     - 1.70, 2.01
     - 2.00, 2.13

7. Known limits
---------------

The intercept is the small-signal one. The single-tone 1 dB compression
point lies at -18.6 dBm at worst in julquad and -15.2 dBm in the
quadrature mode, and an interferer 3 MHz above a small tone costs that
tone 1 dB at -20.2 and -17.0 dBm (section 10). With an LNA gain
of about 20 dB, the interferer of the radio's selectivity test reaches the
mixer at about -20 dBm (design review finding R8).

The routes between the drawn cells are not drawn, and estimated loads of
10 to 20 fF stand in for them. The transconductor, the bias blocks, the
quadrature mode's pulse generator and the capacitors and resistors of the
top levels are schematics. The quadrature mode's model hands the charge of
the gap between its phases on without loss, so it reads the gain 0.43 dB
high at slow_cold, where no switch is on for 22% of the period.

The whole-mixer two-tone (run T1), the schematic view (runs S2 and MS1),
the quadrature mode's whole mixer at five seeds (run QS2) and its matching
over 30 seeds (run MM2) were last run before the LO drive of ``julquad``
and the op-amp's first stage changed, and were not repeated with them.
The verification runs list them.

8. Drawn blocks
---------------

The quad, both LO buffers, the TIA op-amp and the CMFB are drawn with the
kit's device generators, one Magic script each, and pass DRC and LVS in
their own sign-off configurations. The table gives their size.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - MOS in the schematic
     - MOS extracted, merged
     - LO to in_p, in_n (fF)
   * - quad
     - 20.8 x 8.2
     - 4
     - 4
     - lo_p 1.623, 1.635; lo_n 1.641, 1.626
   * - lo_buffer
     - 11.9 x 9.5
     - 6
     - 6
     - no RF input
   * - tia_opamp
     - 200.7 x 169.9
     - 13
     - 17
     - no LO input
   * - cmfb
     - 68.0 x 57.4
     - 11
     - 13
     - no LO input

The quad's two rows swap their LO bars, so each LO line runs beside both
RF inputs. Its extraction (``make all`` at commit a409db2, and the same in run E10)
couples lo_p to
in_p by 1.623 fF and to in_n by 1.635 fF, and lo_n to in_p by 1.641 fF and
to in_n by 1.626 fF, so the LO reaches the Cc nodes almost purely as common
mode. The differential LO left there is 12.9, 12.6 and 13.0 uV at tt,
slow_cold and fast_hot (leakage bench, run E10), and julquad's IF sits
0.113 mV off zero at tt with the LO running and no RF (current bench, run
E10).

.. figure:: layout/quad.png

   Switch quad, two rows of interleaved fingers sharing one centroid.

Every MOS of the op-amp is drawn with fingers of at most 10 um, the range
in which the kit's models are stated, and its schematic has the same
fingers: the input pair 120 fingers of 10 um, the tail 44 of 5.5 um, the
pull-ups 27 of 5 um, the first-stage loads 8 of 10 um, the drivers 12 of
10 um and the sinks 11 of 4 um. Its schematic also holds four rppd and four
MIM capacitors, the Miller pair and the bypass pair across the sense
resistors.

.. figure:: layout/lo_buffer.png

   LO buffer, three inverters of equal rise and fall.

.. figure:: layout/tia_opamp.png

   TIA op-amp, common-centroid input pair in six rows, loads and sinks, with
   the Miller and bypass capacitors.

.. figure:: layout/cmfb.png

   CMFB, common-centroid sense and reference array inside a ring of ties.

9. Quadrature mode
------------------

``julquad_iq`` is the quadrature mixer of the radio: I and Q outputs from
one transconductor, whose current four non-overlapping 25% LO phases steer
into two quads and two TIAs in turn. Each phase comes from a pulse generator
(``lo_quarter``, a NAND2 and one inverter) that drives its two switch gates
through a 1 pF capacitor, and each gate returns through 2.6 kohm to a bias
from a replica switch, about 0.3 V under the switch turn-on voltage at every
corner. A pulse that does not reach vdd at slow_cold still turns its
switches fully on, and adjacent phases cross well under turn-on at
fast_hot. The quads, op-amps and CMFBs are those of ``julquad``, and the
bias block adds the legs of the second TIA and the gate bias.

The ports differ from those of section 2 as the table shows.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Bench connection
   * - lo_i_p, lo_i_n, lo_q_p, lo_q_n
     - in
     - 0 to vdd square waves, Q lagging I by 90 deg
     - 50 ohm each, 30 ps edges
   * - if_i_p, if_i_n, if_q_p, if_q_n
     - out
     - common mode about 0.6 V
     - 10 kohm in parallel with 2 pF each to vss

A tone above the LO lands at a positive frequency of I + jQ, so the complex
filter that follows the mixer passes +0.5 to +3 MHz.

The rows of this mode are the project's own. The table gives each at the
three corners from run E10, from the views that ``signoff/julquad_iq.toml``
simulates: the quad, op-amp and CMFB from their merged extraction, and the
transconductor, bias block and pulse generators from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Gain of the I path at 3 MHz (dB)
     - at least 18
     - 23.38
     - 23.44
     - 22.56
   * - Gain of the Q path at 3 MHz (dB)
     - at least 18
     - 23.38
     - 23.43
     - 22.56
   * - Model less transistors, gain, larger path (dB)
     - at most 1
     - 0.08
     - 0.43
     - 0.01
   * - In-band IIP3 of each path, model, lower (dBm)
     - at least -10
     - 6.52
     - 3.85
     - 6.56
   * - Input noise at 1 MHz, complex output, model, stretch (nV/rtHz)
     - at most 4
     - 2.45
     - 2.29
     - 2.68
   * - Input noise at 1 MHz, one path read alone, model (nV/rtHz)
     - printed
     - 2.91
     - 2.72
     - 3.20
   * - Image rejection at 3 MHz, nominal (dB)
     - at least 30
     - 78.7
     - 70.6
     - 90.3
   * - Image rejection, model, worst of 5 seeds (dB)
     - at least 30
     - 42.6
     - 38.5
     - 44.3
   * - 2.403 GHz tone to +3 MHz, lower path (dB)
     - at least 18
     - 23.37
     - not run
     - not run
   * - Same tone at -3 MHz under +3 MHz (dB)
     - at least 30
     - 96.4
     - not run
     - not run
   * - Adjacent LO phases crossing under switch turn-on (mV)
     - at least 50
     - 135.5
     - 189.5
     - 136.8
   * - Time with no switch above turn-on
     - printed
     - 9.6%
     - 22.2%
     - 6.7%
   * - Supply current (mA)
     - at most 9
     - 7.78
     - not run
     - not run
   * - TIA loop phase margin, both TIAs (deg)
     - at least 55
     - 83.1
     - 70.4
     - 81.9
   * - CMFB loop phase margin, both TIAs (deg)
     - at least 50
     - 84.9
     - 89.4
     - 80.5
   * - Start-up, input common mode against vref (mV)
     - at most 20
     - 0.87
     - 7.89
     - 5.45
   * - Start-up, transconductor outputs (mV)
     - at most 20
     - 0.0004
     - 0.0009
     - 0.0004
   * - Differential IF offset, LO held, worst seed (mV)
     - at most 25
     - 5.27
     - 5.95
     - 4.61
   * - Differential IF offset, LO running, no RF, larger path (mV)
     - at most 25
     - 0.24
     - 0.16
     - 0.28
   * - LO leakage at the RF pins (dBm), stretch
     - at most -60
     - -115.4
     - -114.8
     - -115.9

Every row was met, and ``signoff run signoff/julquad_iq.toml`` of run E10
ended in SIGNOFF PASS. The LO takes 2.22 mA of the 7.78 mA at tt. The
whole mixer at five seeds (``make iq-seeds``, run QS2 of the verification
runs) was last run with the op-amp of run Q8 of the verification runs and
gave 43.9, 42.7 and 44.2 dB at its worst seed.

The model's noise counts the sidebands that land at +1 MHz of I + jQ, which
the complex filter after the mixer keeps: fLO + fIF, 3 fLO - fIF and
5 fLO + fIF, weighted 1, 1/9 and 1/25 by the 25% switching functions. Each
path's own noise reaches the complex output at half its power, because the
signal adds from both paths. The row "one path read alone" counts each
path as a real mixer, as the noise of ``julquad`` is counted in section 4.

With the LO held every gate rests at its bias, so no quad conducts, and the
held benches drive the TIA inputs with the running RF side in place as its
2x2 admittance. Over 30 seeds, with the op-amp of run Q8, the two paths
differ by 1.24% rms in complex gain at slow_cold and 0.94% at tt
(verification runs, section 12.5), where the NOR2 pulse generator of the
first landing gave 3.12% and 0.98%.

The curves below are made by ``julquad/iq_curves.py`` (``make iq-curves``)
from run E9, whose quadrature figures run E10 repeated, and the
compression curves from run C2.

.. figure:: datasheet/iq_gain.png

   Gain of each path against IF: the three-phase gain of run E9 times the
   held response of the wanted channel relative to 10 kHz. Points are the
   rows' gains at 3 MHz. The IF band is shaded.

.. figure:: datasheet/iq_phases.png

   The four LO phases at the quad gates at tt over the last two LO periods
   of the three-phase record.

.. figure:: datasheet/iq_image.png

   Image rejection of the model at each of the five mismatch seeds at each
   corner, against the row's 30 dB.

10. Compression
---------------

A single tone at fLO + 3 MHz is stepped in level, and the gain from the
pins to each IF output is read over one IF period. A small wanted tone at
fLO + 1 MHz (-45 dBm) with an interferer at fLO + 4 MHz stepped in level
gives the desensitisation: the interferer level at which the wanted tone
loses 1 dB. Each level is a whole-mixer transient of its own on the views
of sections 4 and 9 (run C2, ``make compression``). The quadrature mode's
figures are the lower path's.

The table gives the figures of run C2 at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - julquad, tt
     - slow_cold
     - fast_hot
     - julquad_iq, tt
     - slow_cold
     - fast_hot
   * - Small-signal gain at 3 MHz (dB)
     - 25.70
     - 26.18
     - 24.83
     - 23.37
     - 23.45
     - 22.55
   * - Single-tone 1 dB compression at the pins (dBm)
     - -16.9
     - -18.6
     - -16.6
     - -14.6
     - -15.2
     - -14.3
   * - Small-signal gain of the 1 MHz tone (dB)
     - 26.12
     - 26.79
     - 25.10
     - 23.33
     - 23.56
     - 22.40
   * - Interferer at the pins that costs it 1 dB (dBm)
     - -19.0
     - -20.2
     - -18.9
     - -16.8
     - -17.0
     - -16.7

The 1 dB point lies on a straight line between the two levels around it,
3 to 4 dB apart, and because the gain falls ever faster with level, the
line reads the point low by a fraction of the step. The quadrature mode
meets its own bound of -20 dBm with 4.8 dB to spare and each path at
22.5 dB or more, so its Rf and swing are those of ``julquad``. The
interferer of the radio's selectivity test reaches the mixer at about
-20 dBm with an LNA gain of about 20 dB (design review finding R8), where
``julquad`` at slow_cold loses 1 dB on the wanted tone and the
quadrature mode less than 0.2 dB.

.. figure:: datasheet/compression.png

   Gain change of the single tone against its level at the pins, both
   modes, with the 1 dB points marked.

