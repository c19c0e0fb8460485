.. ===========================================================================
.. verification.rst  runs that cover the design review findings
.. ===========================================================================

Verification runs
=================

The figures below come from two runs on the schematic with estimated wire
loads, both of the tree at commit 6fd2ae9 on 2026-12-25:

- run S1, ``signoff run signoff/julquad.toml`` (the CI command), whose
  figures are in ``build/signoff/julquad/spec``;
- run B1, ``make gm-block`` and ``make lo-crossing`` at tt.

Nothing here was run with an extracted layout, at the crossings of the
specification's ranges, or with mismatch outside the rows that ask for it.

1. Start-up
-----------

The startup bench runs four cases at each corner with the LO held: supply
and reference ramps from zero in 10 ns and in 1 us, a start with both IF
outputs held at vdd for 5 us, and a 100 mV common-mode kick into both
virtual grounds at 10 us. Each case ends at 20 us and is compared with a
reference transient that is accepted only once it has settled to 0.1 mV.
The table gives run S1. Every case ended in the same state at each corner,
so one figure stands for all four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode less vref (mV)
     - Transconductor outputs less reference (mV)
     - Outputs while held (V)
     - Kick reached (mV)
   * - tt
     - 0.60
     - 0.0004
     - 1.197
     - 101.6
   * - slow_cold
     - 6.73
     - 0.0002
     - 1.078
     - 99.2
   * - fast_hot
     - 7.11
     - 0.0004
     - 1.316
     - 104.0

The remaining input common-mode error is the static error of the CMFB loop,
whose DC loop gain is about 20 dB.

2. Range checks
---------------

Every bench that holds the LO (conversion and supply before their AC
analyses, if_response, offset in both phases, loop) checks the operating
point first and stops its run when the op-amp tail current leaves 220 to
880 uA, the TIA input common mode leaves 0.2 to 0.4 V or the output common
mode leaves 0.4 to 0.8 V. The startup bench applies the same ranges at the
end of each case. Run S1 printed the following from if_response.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail current (uA)
     - Input common mode (V)
     - Output common mode (V)
   * - tt
     - 439.9
     - 0.301
     - 0.592
   * - slow_cold
     - 424.9
     - 0.318
     - 0.629
   * - fast_hot
     - 450.4
     - 0.282
     - 0.553

While the benches were written, scratch copies of the CMFB with its
feedback reversed and with cmc stuck off both stopped the loop and startup
benches on these checks. Those copies are not kept as faults.

3. Held-LO drive through the running quad
-----------------------------------------

Held-LO AC analyses drive the Cc nodes through a resistance equal to the
running quad's. A replica of the RF side (transconductor, Cc, LO buffers,
quad and their wire loads) runs its LO with its TIA inputs held 10 mV apart
at 0.3 V, and its mean differential current over 48 LO periods gives that
resistance. It covers both the switched Cc-node capacitance and the LO
overlap, which dominates. Run S1 gave these values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Running quad resistance (ohm)
     - IF response 3 MHz over 10 kHz (dB)
     - IF flatness 3 MHz over 1 MHz (dB)
   * - tt
     - 567
     - -0.74
     - -0.65
   * - slow_cold
     - 829
     - -0.70
     - -0.62
   * - fast_hot
     - 339
     - -0.87
     - -0.76

At tt the direct tone gives 24.36 dB and the three-phase conversion gain
24.48 dB, 0.12 dB apart.

4. Transconductor block
-----------------------

The gm_block bench drives bias and transconductor from the 100 ohm source
and loads each side with the 3 pF coupling capacitor into 50 ohm at 0.3 V,
which stands in for the held quad and the TIA. gm is the current through Cc
per volt of RF pin voltage, scaled to one side. Run B1 at tt printed:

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
The tt line is from run B1 and the others from run S1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing (mV)
     - Turn-on (mV)
     - Margin (mV)
     - Switch Ron (ohm)
     - Buffer current (mA)
   * - tt
     - 1036
     - 779
     - 257
     - 40.4
     - 1.53
   * - slow_cold
     - 957
     - 856
     - 101
     - 83.2
     - 1.31
   * - fast_hot
     - 1151
     - 693
     - 458
     - 29.4
     - 1.76

The large margin at fast_hot means a long overlap, which lowers the running
quad's resistance (section 3) and costs conversion gain.

6. Run time
-----------

In run S1 the spec check took 1035 s on 8 cores. One conversion run took
332 s at tt, one supply run 331 s, the tone 151 s, and the fault's loop
runs a few seconds each. The whole of ``.ci/run`` on a clean clone with an
empty HOME, Python packages included, took 18.4 minutes of wall time and
117 CPU minutes, and gave the same figures as run S1.

7. Crossings of the specification's ranges
------------------------------------------

Run X1 is ``make crossings`` of commit 63f2388, with the drawn quad, LO
buffers, op-amp and CMFB simulated from their merged extraction. It runs
each block's shortest bench in the configuration
``signoff/crossings/crossings.toml``, which CI does not run. Besides the
three corners of the specification it holds fast transistors at 1.08 V and
70 C with bcs passives (fast_low), ss transistors with bcs passives at
1.08 V and -10 C (ss_bcs), and ff transistors with wcs passives at 1.08 V
and 70 C (ff_wcs). Every row held at every crossing, and no block stopped
working, so no row was added.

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
specification only, where its worst seed gave 5.17 mV at slow_cold.
