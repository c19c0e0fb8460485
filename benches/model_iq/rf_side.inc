* ============================================================================
* rf_side.inc  quad currents of the quadrature RF side into clamps
* ============================================================================
* The runner includes the top level and sets flo and the clamp levels cm_i
* and cm_q, the TIA input common mode of each pair from the tia_pair deck.
* The bias comes first and the RF side second, as inside julquad_iq, so that
* both draw the same mismatch as in the whole mixer at the same seed.
*
* With no TIA at the clamps, the clamp steps need no held-LO run to take the
* TIAs' share off, and the TIAs' own transient is not simulated at all.

.param tlo      = {1/flo}
.param tedge    = 30p

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Six steps of tstep each: RF at three phases 120 deg apart, then RF idle
* with equal clamps, the I pair 10 mV apart and the Q pair 10 mV apart.
*
* After the LO starts, the AC-coupled gates settle to their bias, and a
* drift left in the steps reads as an I/Q error (failure note 9.4). The
* reader fails when a gate's LO-period mean at the first step lies more than
* 1 mV from its final value. A start of 60 ns leaves under 0.1 mV at the
* three corners and five seeds of the model's row; at 50 ns one seed at
* fast_hot read 0.8 mV.
*
* The fit averages over one LO period before it takes window means, so
* settle must exceed half a period (0.21 ns). The quads settle 0.1 ns after
* that, and 0.5 ns is taken.
.param rfamp    = 20m
.param dv       = 10m
.param tinit    = 60n
.param settle   = 0.5n
.param periods  = 8
.param tstep    = {settle + periods/flo + 0.25n}
.param tramp    = 50p
.param s1       = {tinit + tstep}
.param s2       = {tinit + 2*tstep}
.param s3       = {tinit + 3*tstep}
.param s4       = {tinit + 4*tstep}
.param s5       = {tinit + 5*tstep}
.param tstop    = {tinit + 6*tstep}

.csparam flo={flo}
.csparam tinit={tinit}
.csparam tstep={tstep}
.csparam settle={settle}
.csparam periods={periods}
.csparam dv={dv}
.csparam rfamp={rfamp}
.csparam tstop={tstop}
.csparam cm_i={cm_i}
.csparam cm_q={cm_q}

.func ramp(start) {min(max((time - start)/tramp, 0), 1)}

* ----------------------------------------------------------------------------
* Bias and RF side
* ----------------------------------------------------------------------------
* The TIA legs of the bias are tied off to the rails.
xbias   ibias ib_gm vdd 0 vdd vdd 0 vdd vref vlo vdd 0  bias_iq
xrf     rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n vi_p vi_n vq_p vq_n ib_gm vlo vdd 0  julquad_iq_rf

vdd     vdd 0 {vdd}
ibias   vdd ibias 20u

* ----------------------------------------------------------------------------
* LO from the pins of ph0, Q lagging I by a quarter period, 50 ohm
* ----------------------------------------------------------------------------
vloip   lo_i_p_src 0 pulse({vdd} 0 {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin   lo_i_n_src 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp   lo_q_p_src 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn   lo_q_n_src 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloip   lo_i_p_src lo_i_p 50
rloin   lo_i_n_src lo_i_n 50
rloqp   lo_q_p_src lo_q_p 50
rloqn   lo_q_n_src lo_q_n 50

* ----------------------------------------------------------------------------
* RF port, 100 ohm differential, at three phases 120 deg apart
* ----------------------------------------------------------------------------
brfp    rf_p_src 0  v = 0.5*rfamp*(1 - ramp(s3))*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))
brfn    rf_n_src 0  v = -0.5*rfamp*(1 - ramp(s3))*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))
rrfp    rf_p_src rf_p 50
rrfn    rf_n_src rf_n 50

* ----------------------------------------------------------------------------
* Clamps at the TIA inputs
* ----------------------------------------------------------------------------
* Equal clamps, then the I pair 10 mV apart, then the Q pair 10 mV apart
bclip   clamp_ip 0  v = cm_i + 0.5*dv*(ramp(s4) - ramp(s5))
bclin   clamp_in 0  v = cm_i - 0.5*dv*(ramp(s4) - ramp(s5))
bclqp   clamp_qp 0  v = cm_q + 0.5*dv*ramp(s5)
bclqn   clamp_qn 0  v = cm_q - 0.5*dv*ramp(s5)

* ammeters, positive for current that the quads deliver
vmip    meter_ip clamp_ip  0
vmin    meter_in clamp_in  0
vmqp    meter_qp clamp_qp  0
vmqn    meter_qn clamp_qn  0
rsip    vi_p meter_ip  1m
rsin    vi_n meter_in  1m
rsqp    vq_p meter_qp  1m
rsqn    vq_n meter_qn  1m

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

save i(vmip) i(vmin) i(vmqp) i(vmqn) v(rf_p) v(rf_n) v(xrf.ph0) v(xrf.ph90) v(xrf.ph180) v(xrf.ph270)
tran 2p $&tstop 0 4p
let i_ip = i(vmip)
let i_in = i(vmin)
let i_qp = i(vmqp)
let i_qn = i(vmqn)
let rf_diff = v(rf_p) - v(rf_n)
let gate_ph0 = v(xrf.ph0)
let gate_ph90 = v(xrf.ph90)
let gate_ph180 = v(xrf.ph180)
let gate_ph270 = v(xrf.ph270)
wrdata rf_currents_running.dat i_ip i_in i_qp i_qn rf_diff gate_ph0 gate_ph90 gate_ph180 gate_ph270

echo "rf_currents_lo_hz = $&flo"
echo "rf_currents_start_s = $&tinit"
echo "rf_currents_step_s = $&tstep"
echo "rf_currents_settle_s = $&settle"
echo "rf_currents_periods = $&periods"
echo "rf_currents_clamp_step_v = $&dv"
echo "rf_currents_source_v = $&rfamp"
echo "rf_currents_cm_i_v = $&cm_i"
echo "rf_currents_cm_q_v = $&cm_q"
.endc
