* ============================================================================
* three_phase.inc  three-phase transient with the RF phase stepped
* ============================================================================
* The including deck then sets rsc, the running quad's resistance, and takes
* the held-LO IF ratio (if_ratio.inc) at fratio, which it sets.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param flo      = 2.4e9
.param rfamp    = 20m
* The first window settles from the operating point as the later ones do
* from their steps, so the first step needs little lead time. Each window
* starts well before its step has settled (tau about 25 ns), and the bench
* takes the step's final level from a settling fit over the window.
.param tinit    = 30n
.param tstep    = 60n
.param tsettle  = 40n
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
.csparam fratio={fratio}

* ----------------------------------------------------------------------------
* Mixer and RF source
* ----------------------------------------------------------------------------
* The LO runs, and lo_p starts high, so the operating point of an AC analysis
* holds the LO in that phase once held_gates.inc has put the switch gates on
* the rails. The TIA's range check sees that held state as well, and the
* gates return to vlo for the transient.
.param lo_run   = 1
.param lo_phase = 1
.include mixer.inc

* RF at fLO; the phase steps by order*120 deg at tinit+tstep and
* tinit+2*tstep, each over tramp
brfp   rf_p_src 0 v = 0.5*rfamp*cos(2*pi*flo*time + order*2.0943951*(min(max((time-tinit-tstep)/tramp,0),1) + min(max((time-tinit-2*tstep)/tramp,0),1)))
brfn   rf_n_src 0 v = -0.5*rfamp*cos(2*pi*flo*time + order*2.0943951*(min(max((time-tinit-tstep)/tramp,0),1) + min(max((time-tinit-2*tstep)/tramp,0),1)))

* Held-LO drive at the coupling-capacitor nodes, open during the transient.
* quad_resistance.inc sets rsc to the running quad's resistance before the AC
* analysis.
isig   xdut.xrf.cc_n xdut.xrf.cc_p dc 0 ac 1
rsc    xdut.xrf.cc_p xdut.xrf.cc_n 1e12

.include held_gates.inc
.include ranges.inc
.include released_gates.inc

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 2p $&tstop 0 4p
let if_diff = v(if_p) - v(if_n)
let rf_diff = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata three_phase.dat if_diff rf_diff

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
