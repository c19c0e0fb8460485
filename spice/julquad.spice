* ============================================================================
* julquad.spice  top level of the julquad receive mixer
* ============================================================================

* ----------------------------------------------------------------------------
* LO drive: buffers, gate coupling and gate bias returns
* ----------------------------------------------------------------------------
* Kept as its own level so that the LO benches run it with the quad alone.
* lo_d and lo_x are the quad's direct and crossed gates.

.subckt julquad_lo lo_p lo_n lo_d lo_x vlo vdd vss
* Each buffer inverts, so the lo_p pin drives the gates of the crossed pair.
xlobp   lo_p drive_x vdd vss                                lo_buffer
xlobn   lo_n drive_d vdd vss                                lo_buffer

* Each buffer drives its two switch gates through 0.22 pF, so the gates
* swing about 0.7 of vdd. A larger capacitor took the gate top of ss at
* 1.32 V and -10 C to within 3 mV of the project's 1.5 V bound. The bottom
* plates sit on the buffer side.
xcgd    lo_d drive_d  cap_cmim w=12u l=12u m=1
xcgx    lo_x drive_x  cap_cmim w=12u l=12u m=1

* 6.9 kohm returns each phase's gates to vlo, the replica switch's level in
* the bias block, so the phases cross at that level. With the capacitor and
* the gates it settles in 2 ns and sags the gates by 7% over half an LO
* period.
xrgd    lo_d hold_d vss  rppd w=1u l=26u b=0 m=1
xrgx    lo_x hold_x vss  rppd w=1u l=26u b=0 m=1

* Zero-volt test points in the gate returns. A held-LO bench sets them so
* that the on phase's gates sit at vdd and the off phase's at vss. They are
* plain wires while the LO runs.
vhold_d hold_d vlo 0
vhold_x hold_x vlo 0

* Estimates of the routes between the cells, which are not drawn, with the
* bottom plates' own capacitance on the buffer side
xwdrd   drive_d vss  cparasitic c=10f
xwdrx   drive_x vss  cparasitic c=10f
xwlod   lo_d vss     cparasitic c=10f
xwlox   lo_x vss     cparasitic c=10f
.ends julquad_lo

* ----------------------------------------------------------------------------
* RF side: transconductor, coupling capacitors, LO drive and quad
* ----------------------------------------------------------------------------
* Kept as its own level so that benches can run a replica of the RF side
* against held TIA inputs.

.subckt julquad_rf rf_p rf_n lo_p lo_n vg_p vg_n ib_gm vlo vdd vss
xgm     rf_p rf_n gm_p gm_n ib_gm vdd vss                   transconductor

* coupling capacitors, 3 pF (22 ohm at 2.4 GHz)
xccp    gm_p cc_p  cap_cmim w=44.7u l=44.7u m=1
xccn    gm_n cc_n  cap_cmim w=44.7u l=44.7u m=1

xlo     lo_p lo_n lo_d lo_x vlo vdd vss                     julquad_lo
xquad   cc_p cc_n lo_d lo_x vg_p vg_n vss                   quad

* Wiring inside the quad and the buffers comes with their extraction. These
* are estimates of the routes between the cells, which are not drawn.
xwccp   cc_p vss  cparasitic c=10f
xwccn   cc_n vss  cparasitic c=10f
.ends julquad_rf

* ----------------------------------------------------------------------------
* TIA: op-amp, CMFB, feedback network and input capacitor
* ----------------------------------------------------------------------------
* Kept as its own level so that the model can run the TIA alone. The op-amp
* outputs (amp_p, amp_n) and the IF pins are separate ports, so the top level
* can place the loop bench's test points between them. A deck that runs the
* TIA alone connects each pair to one net.

.subckt julquad_if vg_p vg_n amp_p amp_n if_p if_n ib_amp_p ib_amp_n ib_cmfb vref vdd vss
xamp    vg_p vg_n amp_p amp_n cmc ib_amp_p ib_amp_n vdd vss tia_opamp
xcmfb   vg_p vg_n vref cmc ib_cmfb vdd vss                  cmfb

* feedback, Rf 2.7 kohm and Cf 5 pF for a pole near 12 MHz
xrfp    vg_p if_n vss  rppd w=1u l=10.2u b=0 m=1
xrfn    vg_n if_p vss  rppd w=1u l=10.2u b=0 m=1
xcfp    vg_p if_n      cap_cmim w=57.6u l=57.6u m=1
xcfn    vg_n if_p      cap_cmim w=57.6u l=57.6u m=1

* input capacitor, 10 pF, takes the currents at 2 fLO and above
xcin    vg_p vg_n      cap_cmim w=81.6u l=81.6u m=1

* Estimates of the routes between the drawn cells and to the feedback
* network, the input capacitor and the IF pins, none of which are drawn
xwvgp   vg_p vss  cparasitic c=20f
xwvgn   vg_n vss  cparasitic c=20f
xwifp   if_p vss  cparasitic c=20f
xwifn   if_n vss  cparasitic c=20f
.ends julquad_if

* ----------------------------------------------------------------------------
* Mixer
* ----------------------------------------------------------------------------

.subckt julquad rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
xbias   ibias ib_gm ib_amp_p ib_amp_n ib_cmfb vref vlo vdd vss  bias
xrf     rf_p rf_n lo_p lo_n vg_p vg_n ib_gm vlo vdd vss     julquad_rf
xif     vg_p vg_n amp_p amp_n if_p if_n ib_amp_p ib_amp_n ib_cmfb vref vdd vss  julquad_if

* Zero-volt test points at which the loop bench breaks both TIA loops. They
* are plain wires in every other bench.
vloop_p amp_p if_p 0
vloop_n amp_n if_n 0
.ends julquad
