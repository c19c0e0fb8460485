* ============================================================================
* julquad_iq.spice  top level of the quadrature receive mixer
* ============================================================================
* The TIA level julquad_if is shared with the 50% mixer.

.include julquad.spice

* ----------------------------------------------------------------------------
* RF side: transconductor, coupling capacitors, 25% LO and two quads
* ----------------------------------------------------------------------------
* Kept as its own level so that benches can run a replica of the RF side
* against held TIA inputs.
*
* Phases, with Q lagging I by 90 deg at the LO pins
*   ph0   = AND(lo_i_p, lo_q_n)    0 to 90 deg
*   ph90  = AND(lo_q_p, lo_i_p)   90 to 180 deg
*   ph180 = AND(lo_i_n, lo_q_p)  180 to 270 deg
*   ph270 = AND(lo_q_n, lo_i_n)  270 to 360 deg
* The first input of each AND rises to start its pulse and the second falls
* to end it. With both I pins low every phase is low.
*
* The Q quad takes ph270 on its direct switches and ph90 on its crossed
* ones, so Q lags I by 90 deg at the IF and a tone above the LO lands at a
* positive frequency of I + jQ.

.subckt julquad_iq_rf rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n vi_p vi_n vq_p vq_n ib_gm vlo vdd vss
xgm     rf_p rf_n gm_p gm_n ib_gm vdd vss                   transconductor

* coupling capacitors, 3 pF (22 ohm at 2.4 GHz)
xccp    gm_p cc_p  cap_cmim w=44.7u l=44.7u m=1
xccn    gm_n cc_n  cap_cmim w=44.7u l=44.7u m=1

xph0    lo_i_p lo_q_n ph0   vlo vdd_lo vss                  lo_quarter
xph90   lo_q_p lo_i_p ph90  vlo vdd_lo vss                  lo_quarter
xph180  lo_i_n lo_q_p ph180 vlo vdd_lo vss                  lo_quarter
xph270  lo_q_n lo_i_n ph270 vlo vdd_lo vss                  lo_quarter

* Zero-volt test point at which the current bench reads the LO generator's
* share. A plain wire in every other bench.
vsense_lo vdd vdd_lo 0

xquadi  cc_p cc_n ph0 ph180 vi_p vi_n vss                   quad
xquadq  cc_p cc_n ph270 ph90 vq_p vq_n vss                  quad

* Estimates of the routes between the cells, which are not drawn. The Cc
* nodes run to both quads.
xwph0   ph0   vss  cparasitic c=10f
xwph90  ph90  vss  cparasitic c=10f
xwph180 ph180 vss  cparasitic c=10f
xwph270 ph270 vss  cparasitic c=10f
xwccp   cc_p  vss  cparasitic c=20f
xwccn   cc_n  vss  cparasitic c=20f
.ends julquad_iq_rf

* ----------------------------------------------------------------------------
* Mixer
* ----------------------------------------------------------------------------

.subckt julquad_iq rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias vdd vss
xbias   ibias ib_gm ib_amp_p_i ib_amp_n_i ib_cmfb_i ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vlo vdd vss  bias_iq
xrf     rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n vi_p vi_n vq_p vq_n ib_gm vlo vdd vss  julquad_iq_rf
xifi    vi_p vi_n amp_i_p amp_i_n if_i_p if_i_n ib_amp_p_i ib_amp_n_i ib_cmfb_i vref vdd vss  julquad_if
xifq    vq_p vq_n amp_q_p amp_q_n if_q_p if_q_n ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vdd vss  julquad_if

* Zero-volt test points at which the loop bench breaks the TIA loops
vloop_i_p amp_i_p if_i_p 0
vloop_i_n amp_i_n if_i_n 0
vloop_q_p amp_q_p if_q_p 0
vloop_q_n amp_q_n if_q_n 0
.ends julquad_iq
