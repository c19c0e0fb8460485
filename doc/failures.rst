.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
block benches named in each note, at the corner given.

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
