* ============================================================================
* rf_currents.inc  short-circuit IF currents and running admittance
* ============================================================================
* The runner sets flo. The mixer is included first, so that its devices
* draw the same mismatch as in the whole-mixer benches.

.param lo_run   = 1
.param lo_i     = 1
.param lo_q     = 0
.include ../iq_mixer.inc

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Six steps of tstep each: RF at three phases 120 deg apart, then RF idle
* with equal clamps, the I pair 10 mV apart and the Q pair 10 mV apart.
* The RF steps come first, because a clamp step rails the open-loop op-amps,
* which take tens of ns to recover.
*
* After the LO starts, the AC-coupled gates settle to their bias, and a
* drift left in the steps reads as an I/Q error: at slow_cold, with a gate
* bias of a fifth of today's current, a start of 15 ns gave 44.6 dB of image
* rejection and 100 ns gave 74 dB. The bench therefore fails when a gate's
* LO-period mean at the first step lies more than 1 mV from its final value.
* A start of 50 ns leaves about 0.33 mV at slow_cold, where the gates settle
* slowest, and tinit is the setting to revisit when the LO generator changes.
*
* The fit averages over one LO period before it takes window means, so
* settle must exceed half a period (0.21 ns). The quads settle 0.1 ns after
* that, and 0.5 ns is taken.
.param rfamp    = 20m
.param dv       = 10m
.param tinit    = 50n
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
.csparam lo_vdd={vdd}
.csparam lo_tlo={tlo}
.csparam lo_tedge={tedge}
.csparam lo_width={tlo/2-tedge}
.csparam lo_half={tlo/2}

.func ramp(start) {min(max((time - start)/tramp, 0), 1)}

* ----------------------------------------------------------------------------
* RF port
* ----------------------------------------------------------------------------
* rf_on is 1, and 0 for the held-LO transient
vrfon   rf_on 0  1
brfp    rf_p_src 0  v = 0.5*rfamp*v(rf_on)*(1 - ramp(s3))*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))
brfn    rf_n_src 0  v = -0.5*rfamp*v(rf_on)*(1 - ramp(s3))*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))

* ----------------------------------------------------------------------------
* Clamps at the TIA inputs
* ----------------------------------------------------------------------------
* Each clamp sits at its pair's common mode, which the control section sets
* from the operating point. The series resistors keep the clamps off the
* circuit for that operating point and are then made 1 mohm.
vcmi    cm_i 0  0.3
vcmq    cm_q 0  0.3
bclip   clamp_ip 0  v = v(cm_i) + 0.5*dv*(ramp(s4) - ramp(s5))
bclin   clamp_in 0  v = v(cm_i) - 0.5*dv*(ramp(s4) - ramp(s5))
bclqp   clamp_qp 0  v = v(cm_q) + 0.5*dv*ramp(s5)
bclqn   clamp_qn 0  v = v(cm_q) - 0.5*dv*ramp(s5)

* ammeters, positive for current that the quads deliver
vmip    meter_ip clamp_ip  0
vmin    meter_in clamp_in  0
vmqp    meter_qp clamp_qp  0
vmqn    meter_qn clamp_qn  0
rsip    xdut.vi_p meter_ip  1e12
rsin    xdut.vi_n meter_in  1e12
rsqp    xdut.vq_p meter_qp  1e12
rsqn    xdut.vq_n meter_qn  1e12

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Input common mode, LO held in ph0
* ----------------------------------------------------------------------------
op
let cm_i = (v(xdut.vi_p) + v(xdut.vi_n))/2
let cm_q = (v(xdut.vq_p) + v(xdut.vq_n))/2
echo "rf_currents_cm_i_v = $&cm_i"
echo "rf_currents_cm_q_v = $&cm_q"
alter @vcmi[dc] = $&cm_i
alter @vcmq[dc] = $&cm_q
alter rsip = 1e-3
alter rsin = 1e-3
alter rsqp = 1e-3
alter rsqn = 1e-3

* ----------------------------------------------------------------------------
* LO running
* ----------------------------------------------------------------------------
save i(vmip) i(vmin) i(vmqp) i(vmqn) v(rf_p) v(rf_n)
save v(xdut.xrf.ph0) v(xdut.xrf.ph90) v(xdut.xrf.ph180) v(xdut.xrf.ph270)
tran 2p $&tstop 0 4p
let i_ip = i(vmip)
let i_in = i(vmin)
let i_qp = i(vmqp)
let i_qn = i(vmqn)
let rf_diff = v(rf_p) - v(rf_n)
let gate_ph0 = v(xdut.xrf.ph0)
let gate_ph90 = v(xdut.xrf.ph90)
let gate_ph180 = v(xdut.xrf.ph180)
let gate_ph270 = v(xdut.xrf.ph270)
wrdata rf_currents_running.dat i_ip i_in i_qp i_qn rf_diff gate_ph0 gate_ph90 gate_ph180 gate_ph270

* ----------------------------------------------------------------------------
* LO held with every switch off
* ----------------------------------------------------------------------------
* The clamps carry the TIAs' own currents too, and a 10 mV step rails the
* open-loop op-amps. The same steps with the quads off give those currents
* alone, to be subtracted. With lo_i_p and lo_i_n low every phase is low,
* and the Q pins are held as well, so that no LO edge sets the time step.
alter @vloip[pulse] = [ 0 0 $&lo_half $&lo_tedge $&lo_tedge $&lo_width $&lo_tlo ]
alter @vloin[pulse] = [ 0 0 $&lo_half $&lo_tedge $&lo_tedge $&lo_width $&lo_tlo ]
alter @vloqp[pulse] = [ 0 0 $&lo_half $&lo_tedge $&lo_tedge $&lo_width $&lo_tlo ]
alter @vloqn[pulse] = [ $&lo_vdd $&lo_vdd $&lo_half $&lo_tedge $&lo_tedge $&lo_width $&lo_tlo ]
alter @vrfon[dc] = 0
tran 2p $&tstop 0 20p
let i_ip = i(vmip)
let i_in = i(vmin)
let i_qp = i(vmqp)
let i_qn = i(vmqn)
wrdata rf_currents_held.dat i_ip i_in i_qp i_qn

echo "rf_currents_lo_hz = $&flo"
echo "rf_currents_start_s = $&tinit"
echo "rf_currents_step_s = $&tstep"
echo "rf_currents_settle_s = $&settle"
echo "rf_currents_periods = $&periods"
echo "rf_currents_clamp_step_v = $&dv"
echo "rf_currents_source_v = $&rfamp"
.endc
