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
and runs on 1.08 to 1.32 V from -10 to 70 C with 5.2 mA.

A pseudo-differential pair of split-gate CMOS inverters turns the RF voltage
into a current. Each inverter's NMOS is mirrored from the 20 uA reference
and its PMOS gate is self-biased from the inverter's own output. MIM
capacitors (Cc, 3 pF) couple the current into a passive NMOS double-balanced
quad, which a pair of CMOS inverter buffers switches with a rail-to-rail LO.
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
  lo_p ──[ lo_buffer ]────────────────┘        │        [cmfb] senses the inputs
  lo_n ──[ lo_buffer ]─────────────────────────┘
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

The table gives each row of the specification on three views at each
corner. The extracted view simulates the drawn quad, LO buffers, TIA
op-amp and CMFB from their extraction with parallel fingers merged, and the
transconductor and bias block from their schematics. The schematic view
simulates every block from its schematic with estimated wire loads. The
model view is the Python model of section 6, fitted from block simulations
of the extracted view at the same corner. Rows over mismatch give the worst
of five fixed seeds at each corner. The runs are listed after the table.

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
     - 25.09
     - 25.76
     - 23.42
     - J8
   * -
     -
     - schematic
     - 25.10
     - 25.81
     - 23.32
     - S2
   * -
     -
     - model
     - 24.93
     - 25.43
     - 23.32
     - J8
   * -
     -
     - model of the schematic
     - 24.94
     - 25.53
     - 23.22
     - MS1
   * - 2.403 GHz tone to 3 MHz (dB)
     - at least 18
     - extracted
     - 24.97
     - not run
     - not run
     - J8
   * -
     -
     - schematic
     - 24.98
     - not run
     - not run
     - S2
   * - IF response, 3 MHz against 1 MHz (dB)
     - within 1.5
     - extracted
     - -0.58
     - -0.57
     - -0.63
     - J8
   * -
     -
     - schematic
     - -0.58
     - -0.55
     - -0.66
     - S2
   * - Supply rejection at 1 MHz, worst seed (dB)
     - at least 34
     - extracted
     - 70.95
     - 64.26
     - 71.99
     - J8
   * -
     -
     - schematic
     - 70.80
     - 63.15
     - 72.17
     - S2
   * - Differential IF offset, worst seed (mV)
     - at most 25
     - extracted
     - 4.55
     - 5.17
     - 3.90
     - J8
   * -
     -
     - schematic
     - 4.39
     - 4.90
     - 3.88
     - S2
   * - TIA loop phase margin (deg)
     - at least 55
     - extracted
     - 97.55
     - 88.96
     - 84.80
     - J8
   * -
     -
     - schematic
     - 97.85
     - 91.00
     - 84.79
     - S2
   * - CMFB loop phase margin (deg)
     - at least 50
     - extracted
     - 65.18
     - 71.87
     - 59.28
     - J8
   * -
     -
     - schematic
     - 64.49
     - 71.13
     - 58.65
     - S2
   * - Start-up, input common mode against vref (mV)
     - at most 20
     - extracted
     - 3.41
     - 9.59
     - 1.78
     - J8
   * -
     -
     - schematic
     - 0.14
     - 6.60
     - 5.57
     - S2
   * - Start-up, transconductor outputs (mV)
     - at most 20
     - extracted
     - 0.0004
     - 0.0002
     - 0.0004
     - J8
   * -
     -
     - schematic
     - 0.0004
     - 0.0002
     - 0.0004
     - S2
   * - Supply current (mA)
     - at most 7
     - extracted
     - 5.15
     - not run
     - not run
     - J8
   * -
     -
     - schematic
     - 5.17
     - not run
     - not run
     - S2
   * - In-band IIP3 into 100 ohm (dBm)
     - at least -10
     - model
     - 1.15
     - -0.97
     - -2.82
     - J8
   * -
     -
     - model of the schematic
     - 1.19
     - -0.97
     - -2.84
     - MS1
   * - Model less transistors, conversion gain (dB)
     - at most 1 in magnitude
     - model
     - -0.16
     - -0.33
     - -0.10
     - J8
   * -
     -
     - model of the schematic
     - -0.16
     - -0.28
     - -0.09
     - MS1
   * - Input noise at a 1 MHz IF, stretch (nV/rtHz)
     - at most 4
     - model
     - 3.55
     - 2.92
     - 5.10 (missed)
     - J8
   * -
     -
     - model of the schematic
     - 3.56
     - 2.85
     - 5.30 (missed)
     - MS1
   * - LO leakage at the RF pins, stretch (dBm)
     - at most -60
     - extracted
     - -121.37
     - -115.56
     - -124.11
     - J8L
   * - LO crossing above switch turn-on, own row (mV)
     - at least 50
     - extracted
     - 247.6
     - 87.09
     - 449.9
     - J8

The runs are these:

- J8, ``signoff run signoff/julquad.toml`` of commit 5d2b96b, which signs
  off the extracted view and the model fitted on it (SIGNOFF PASS), with
  the quad's LO bars swapped between its rows (failure note 7.3 of the
  project) and the conversion, supply, model and loop benches that take
  less CPU (verification runs, section 13);
- J8L, ``signoff sim signoff/julquad.toml leakage`` of commit a409db2, the
  leakage bench of J8 with the LO at the Cc nodes printed beside it;
- E7, ``.ci/run`` on a clean clone of commit 8141bf6 with an empty HOME,
  which repeated every figure of J8 and J8L and ended in SIGNOFF PASS for
  both modes and the four drawn blocks;
- E3, ``.ci/run`` on a clean clone of commit b03ff24 with an empty HOME,
  the sign-off before the quad's LO bars were swapped, from which
  sections 5 and 6 take their curves and fitted values;
- S2, ``signoff sim signoff/julquad.toml BENCH --schematic`` for each row's
  bench, of commit 63f2388, whose circuits are those of E3;
- MS1, ``signoff sim signoff/julquad.toml model --schematic`` of commit
  42f3d5b, the model fitted on the schematic view.

The schematic is exactly symmetric, so its LO leakage reads below -250 dBm
and is left out. The input noise misses its stretch limit at fast_hot,
where the LO overlap lowers the running quad's resistance to 360 ohm and
raises the op-amp's noise gain (section 7). The tone row and the supply
current are bounded at tt only.

5. Curves
---------

The curves below are made by ``julquad/datasheet.py`` (``make curves``)
from run E3, from the model fitted at each corner and the
transistors' conversion gain that the same bench simulates.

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
   and 5 fLO. Dashed lines are the TIA's share and dotted lines the RF
   side's.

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

The table gives the fitted values of run E3.

.. list-table::
   :header-rows: 1

   * - Fitted value
     - tt
     - slow_cold
     - fast_hot
   * - Conversion factor abs(c1)/2 (2/pi = 0.637)
     - 0.6325
     - 0.6332
     - 0.6307
   * - Folding weights abs(c3/c1)^2, abs(c5/c1)^2
     - 0.100, 0.029
     - 0.102, 0.031
     - 0.096, 0.025
   * - Running quad resistance (ohm)
     - 568
     - 821
     - 360
   * - abs(a1), current into the TIA per pin volt (mS)
     - 6.17
     - 5.82
     - 6.13
   * - RF side's own intercept (dBm)
     - 21.1
     - 5.2
     - 19.2
   * - TIA's worst output intercept (V)
     - 9.43
     - 9.00
     - 4.99
   * - abs(Z) at 3 MHz (kohm)
     - 4.53
     - 5.10
     - 3.79
   * - Input noise, RF side and TIA (nV/rtHz)
     - 1.83, 3.01
     - 1.70, 2.29
     - 1.98, 4.70

7. Known limits
---------------

The input noise estimate is 5.10 nV/rtHz at fast_hot against the stretch
limit of 4 nV/rtHz. The running quad's resistance there is 360 ohm, which
puts the op-amp's noise gain near 16, and the first-stage loads' flicker
noise and the input pair make most of the TIA's share. Longer loads and
more tail current reached 4.21 nV/rtHz in simulation. A shorter LO overlap
at fast_hot would meet the limit, which the 25% duty-cycle LO of later work
brings.

The intercept is the small-signal one. The whole mixer clips at -26 dBm a
tone at every corner.

The quadrature mode's intercept, compression point and noise are not yet
stated. Its image rejection over mismatch is met at every corner (section
9), and the rms error of the two paths over 30 seeds is given in the
verification runs, section 12.5. The routes between the drawn cells are not drawn, and
estimated loads of 10 to 20 fF stand in for them.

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
     - 14.9 x 9.5
     - 6
     - 6
     - no RF input
   * - tia_opamp
     - 156.5 x 164.9
     - 13
     - 17
     - no LO input
   * - cmfb
     - 68.0 x 57.4
     - 11
     - 13
     - no LO input

The quad's two rows swap their LO bars, so each LO line runs beside both
RF inputs. Its extraction (``make all`` at commit a409db2, and the same in run E7)
couples lo_p to
in_p by 1.623 fF and to in_n by 1.635 fF, and lo_n to in_p by 1.641 fF and
to in_n by 1.626 fF, so the LO reaches the Cc nodes almost purely as common
mode. The differential LO left there is 12 uV at tt, 23 uV at slow_cold
and 9 uV at fast_hot (run J8L), and julquad's IF sits 0.076 mV off zero at
tt with the LO running and no RF (current bench, run J8).

.. figure:: layout/quad.png

   Switch quad, two rows of interleaved fingers sharing one centroid.

.. figure:: layout/lo_buffer.png

   LO buffer, three inverters.

.. figure:: layout/tia_opamp.png

   TIA op-amp, common-centroid input pair, loads and sinks, with the Miller
   capacitors.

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
three corners, from the views that ``signoff/julquad_iq.toml`` simulates:
the quad, op-amp and CMFB from their merged extraction, and the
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
     - 23.19
     - 23.27
     - 22.32
   * - Gain of the Q path at 3 MHz (dB)
     - at least 18
     - 23.19
     - 23.27
     - 22.32
   * - Image rejection at 3 MHz, nominal (dB)
     - at least 30
     - 75.8
     - 68.3
     - 87.1
   * - Image rejection, model, worst of 5 seeds (dB)
     - at least 30
     - 44.0
     - 43.4
     - 43.8
   * - Image rejection, transistors, worst of 5 seeds (dB)
     - printed
     - 43.9
     - 42.7
     - 44.2
   * - 2.403 GHz tone to +3 MHz, lower path (dB)
     - at least 18
     - 23.19
     - not run
     - not run
   * - Same tone at -3 MHz under +3 MHz (dB)
     - at least 30
     - 93.5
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
     - 7.77
     - not run
     - not run
   * - TIA loop phase margin, both TIAs (deg)
     - at least 55
     - 104.0
     - 90.7
     - 100.5
   * - CMFB loop phase margin, both TIAs (deg)
     - at least 50
     - 81.8
     - 88.3
     - 76.5
   * - Start-up, input common mode against vref (mV)
     - at most 20
     - 3.41
     - 9.59
     - 1.78
   * - Start-up, transconductor outputs (mV)
     - at most 20
     - 0.0004
     - 0.0009
     - 0.0004
   * - Differential IF offset, LO held, worst seed (mV)
     - at most 25
     - 6.94
     - 7.93
     - 5.92
   * - Differential IF offset, LO running, no RF, larger path (mV)
     - at most 25
     - 0.23
     - 0.13
     - 0.30
   * - Same, whole mixer, worst of 5 seeds (mV)
     - printed
     - 10.08
     - 9.41
     - 10.26
   * - LO leakage at the RF pins (dBm), stretch
     - at most -60
     - -115.2
     - -114.7
     - -115.7

The figures come from run Q8, ``signoff run signoff/julquad_iq.toml`` of
commit 5d2b96b, which met every row and failed only on the pending list,
which still held the model's image rejection as open (the row has since
left the list), except the whole mixer's seeds (run
QS2, ``make iq-seeds``). Both are listed in the verification runs, and run
E7, CI on a clean clone, gave the same figures. With the LO running and no
RF, julquad's IF sits 0.076 mV off zero at tt (section 8).

With the LO held every gate rests at its bias, so no quad conducts, and the
held benches drive the TIA inputs with the running RF side in place as its
2x2 admittance. Over 30 seeds the two paths differ by 1.24% rms in
complex gain at slow_cold and 0.94% at tt (verification runs, section
12.5), where the NOR2 pulse generator of the first landing gave 3.12% and
0.98%.
