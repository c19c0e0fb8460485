* ============================================================================
* iq_three_phase.inc  three-phase transient of the quadrature mixer
* ============================================================================
* The including deck follows it with the held-LO analyses.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param flo      = 2.4e9
.param rfamp    = 20m
.param tinit    = 30n
.param tstep    = 170n
.param tsettle  = 145n
.param periods  = 48
.param order    = 1
.param tramp    = 50p
.param tstop    = {tinit + 2*tstep + tsettle + periods/flo + 1n}

.csparam flo={flo}
.csparam tinit={tinit}
.csparam tstep={tstep}
.csparam tsettle={tsettle}
.csparam periods={periods}
.csparam order={order}
.csparam rfamp={rfamp}
.csparam tstop={tstop}

* ----------------------------------------------------------------------------
* Mixer and RF source
* ----------------------------------------------------------------------------
.param lo_run   = 1
.param lo_i     = 1
.param lo_q     = 0
.include iq_mixer.inc

* RF at fLO; the phase steps by order*120 deg at tinit+tstep and
* tinit+2*tstep, each over tramp
brfp   rf_p_src 0 v = 0.5*rfamp*cos(2*pi*flo*time + order*2.0943951*(min(max((time-tinit-tstep)/tramp,0),1) + min(max((time-tinit-2*tstep)/tramp,0),1)))
brfn   rf_n_src 0 v = -0.5*rfamp*cos(2*pi*flo*time + order*2.0943951*(min(max((time-tinit-tstep)/tramp,0),1) + min(max((time-tinit-2*tstep)/tramp,0),1)))

.control
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_p) v(rf_n)
save v(xdut.xrf.ph0) v(xdut.xrf.ph90) v(xdut.xrf.ph180) v(xdut.xrf.ph270)
tran 2p $&tstop 0 4p
let if_i_diff = v(if_i_p) - v(if_i_n)
let if_q_diff = v(if_q_p) - v(if_q_n)
let rf_diff = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata iq_three_phase.dat if_i_diff if_q_diff rf_diff

* switch gates, for the model's switching functions
let gate_ph0 = v(xdut.xrf.ph0)
let gate_ph90 = v(xdut.xrf.ph90)
let gate_ph180 = v(xdut.xrf.ph180)
let gate_ph270 = v(xdut.xrf.ph270)
wrdata iq_gates.dat gate_ph0 gate_ph90 gate_ph180 gate_ph270

let step1 = tinit + tstep
let step2 = tinit + 2*tstep
let rfmv = rfamp*1000
echo "three_phase_lo_hz = $&flo"
echo "three_phase_step0_s = $&tinit"
echo "three_phase_step1_s = $&step1"
echo "three_phase_step2_s = $&step2"
echo "three_phase_settle_s = $&tsettle"
echo "three_phase_periods = $&periods"
echo "three_phase_order = $&order"
echo "rf_source_mv = $&rfmv"
.endcontrol
