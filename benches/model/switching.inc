* ============================================================================
* switching.inc  quad gate waveforms and switch conductance
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param tlo        = {1/flo}
.param tedge      = 30p
.param dvq        = 10m
.param sw_settle  = 20n
.param sw_periods = 48
.param sw_stop    = {sw_settle + sw_periods/flo}
.param sw_vds     = 4m

.csparam flo={flo}
.csparam dvq={dvq}
.csparam sw_settle={sw_settle}
.csparam sw_periods={sw_periods}
.csparam sw_stop={sw_stop}
.csparam sw_vds={sw_vds}

* ----------------------------------------------------------------------------
* RF side with its TIA inputs held
* ----------------------------------------------------------------------------
* The same replica as quad_resistance.inc: its own bias, with the TIA and
* CMFB outputs tied off to the rails.
vdd      vdd 0 {vdd}
ibias    vdd ibias 20u
xbias    ibias ib_gm vdd 0 vdd vref vlo vdd 0  bias

xrf      rf_p rf_n lo_p lo_n vg_p vg_n ib_gm vlo vdd 0  julquad_rf
rrfp     rf_p 0 50
rrfn     rf_n 0 50

* LO running, lo_p starting high
vlop     lo_p_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon     lo_n_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop     lo_p_src lo_p 50
rlon     lo_n_src lo_n 50

vvgp     vg_p 0 {0.3 + dvq/2}
vvgn     vg_n 0 {0.3 - dvq/2}

* ----------------------------------------------------------------------------
* One switch for the conductance sweep
* ----------------------------------------------------------------------------
* Only the in_p to out_p switch is swept. Its partner on lo_p sits between
* two nodes at the same voltage, and the lo_n pair is held off.
vswdrain  sw_drain 0  {0.3 + sw_vds/2}
vswsource sw_source 0 {0.3 - sw_vds/2}
vswrest   sw_rest 0   0.3
vswgate   sw_gate 0   0
xswitch   sw_drain sw_rest sw_gate 0 sw_source sw_rest 0  quad

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xrf.lo_d) v(xrf.lo_x) i(vvgp) i(vvgn) i(vswsource)

* Switch conductance against gate voltage. The AC-coupled gates swing about
* vlo and rise above vdd, so the sweep runs to 1.5 V, the project's own
* bound on the gate top.
dc vswgate 0 1.5 2m
let switch_conductance = i(vswsource)/sw_vds
wrdata switching_sweep.dat switch_conductance

* running quad
tran 2p $&sw_stop $&sw_settle 4p
meas tran quad_current_p avg i(vvgp) from=$&sw_settle to=$&sw_stop
meas tran quad_current_n avg i(vvgn) from=$&sw_settle to=$&sw_stop
let lo_d = v(xrf.lo_d)
let lo_x = v(xrf.lo_x)
wrdata switching_gates.dat lo_d lo_x

echo "switching_lo_hz = $&flo"
echo "switching_start_s = $&sw_settle"
echo "switching_periods = $&sw_periods"
echo "switching_dvq_v = $&dvq"
echo "switching_current_p_a = $&quad_current_p"
echo "switching_current_n_a = $&quad_current_n"
.endc
