julquad supply rejection bench
* ============================================================================
* supply.sp  supply rejection referred to conversion gain
* ============================================================================
* The conversion gain at 1 MHz is the running RF side's short-circuit
* current at the clamped TIA inputs, fitted over three RF phases, times the
* held-LO transimpedance from a Norton current at the TIA inputs with the
* running quad's resistance across them. The clamped currents settle within
* a nanosecond of each phase step, where the IF output of a three-phase
* record takes 145 ns, so the running transient is a tenth as long.

.param flo      = 2.4e9
.param lo_run   = 1
.param lo_phase = 1
.include mixer.inc

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Three steps of tstep each, RF at phases 120 deg apart. Each step's window
* opens settle after the step and spans periods LO periods. The fit averages
* over one LO period first, so settle must exceed half a period.
.param rfamp    = 20m
.param tinit    = 10n
.param settle   = 0.5n
.param periods  = 8
.param tstep    = {settle + periods/flo + 0.25n}
.param tramp    = 50p
.param s1       = {tinit + tstep}
.param s2       = {tinit + 2*tstep}
.param tstop    = {tinit + 3*tstep}

.csparam flo={flo}
.csparam tinit={tinit}
.csparam tstep={tstep}
.csparam settle={settle}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam held_vdd={vdd}
.csparam held_tlo={tlo}
.csparam held_tedge={tedge}
.csparam held_width={tlo/2-tedge}

.func ramp(start) {min(max((time - start)/tramp, 0), 1)}

* ----------------------------------------------------------------------------
* RF port
* ----------------------------------------------------------------------------
* rf_on is 1 for the running transient and 0 for every later analysis
vrfon   rf_on 0  1
brfp    rf_p_src 0  v = 0.5*rfamp*v(rf_on)*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))
brfn    rf_n_src 0  v = -0.5*rfamp*v(rf_on)*cos(2*pi*flo*time + 2.0943951*(ramp(s1) + ramp(s2)))

* ----------------------------------------------------------------------------
* Clamps at the TIA inputs
* ----------------------------------------------------------------------------
* Each clamp sits at its input's operating point, which the control section
* sets. The series resistors keep the clamps off the circuit for that
* operating point and for the AC analyses, and are 1 mohm in the transient.
vcmp    clamp_p 0  0.3
vcmn    clamp_n 0  0.3
vmp     meter_p clamp_p  0
vmn     meter_n clamp_n  0
rsp     xdut.vg_p meter_p  1e12
rsn     xdut.vg_n meter_n  1e12

* ----------------------------------------------------------------------------
* Held-LO networks
* ----------------------------------------------------------------------------
* Norton drive at the TIA inputs with the running quad's resistance across
* them, for the transimpedance. The ripple analysis keeps the resistance
* across the coupling-capacitor nodes, as the IF response bench does.
itia    xdut.vg_n xdut.vg_p  dc 0 ac 0
rtia    xdut.vg_p xdut.vg_n  1e12
rsc     xdut.xrf.cc_p xdut.xrf.cc_n 1e12

.include held_gates.inc
.include ranges.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Short-circuit currents, LO running
* ----------------------------------------------------------------------------
* The clamps hold the operating point of the held LO's first phase, so the
* open-loop op-amp stays where it was and its own clamp currents are an
* offset of the fit.
op
let cm_p = v(xdut.vg_p)
let cm_n = v(xdut.vg_n)
alter @vcmp[dc] = $&cm_p
alter @vcmn[dc] = $&cm_n
alter rsp = 1e-3
alter rsn = 1e-3

* gates back on vlo for the running LO
alter @v.{$held_lo}.vhold_d[dc] = 0
alter @v.{$held_lo}.vhold_x[dc] = 0
save i(vmp) i(vmn) v(rf_p) v(rf_n)
tran 2p $&tstop 0 4p
let sc_diff = (i(vmp) - i(vmn))/2
let rf_diff = v(rf_p) - v(rf_n)
wrdata supply_currents.dat sc_diff rf_diff

* The mixer's LO is held through the replica's transient, which then costs
* less, and the AC analyses take their operating point in the same phase.
alter rsp = 1e12
alter rsn = 1e12
alter @vrfon[dc] = 0
alter @vlop[pulse] = [ $&held_vdd $&held_vdd 0 $&held_tedge $&held_tedge $&held_width $&held_tlo ]
alter @vlon[pulse] = [ 0 0 0 $&held_tedge $&held_tedge $&held_width $&held_tlo ]
.endc

.include held_gates.inc
.include quad_resistance.inc

.control
* ----------------------------------------------------------------------------
* Held-LO transimpedance at 1 MHz
* ----------------------------------------------------------------------------
set rtia_ohm = "$&quad_resistance_ohm"
alter rsc = 1e12
alter rtia = $rtia_ohm
alter @itia[acmag] = 1
save v(if_p) v(if_n)
ac dec 20 10k 10meg
let zif = mag(v(if_p) - v(if_n))
let z_1mhz_ohm = -1
meas ac z_1mhz_ohm find zif at=1e6
if z_1mhz_ohm <= 0
  echo "FAIL: no transimpedance at 1 MHz"
  quit 1
end
echo "z_1mhz_ohm = $&z_1mhz_ohm"

* ----------------------------------------------------------------------------
* 1 MHz supply ripple to the differential IF
* ----------------------------------------------------------------------------
alter rtia = 1e12
alter rsc = $rtia_ohm
alter @itia[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
let hripple = db(v(if_p) - v(if_n))
meas ac ripple_gain_db find hripple at=1e6
echo "ripple_gain_db = $&ripple_gain_db"

echo "supply_lo_hz = $&flo"
echo "supply_start_s = $&tinit"
echo "supply_step_s = $&tstep"
echo "supply_settle_s = $&settle"
echo "supply_periods = $&periods"
.endc

.end
