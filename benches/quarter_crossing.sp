julquad_iq quarter LO crossing bench
* ============================================================================
* quarter_crossing.sp  25% LO phases at the quad gates against turn-on
* ============================================================================

.param period  = 416.6667p
.param edge    = 30p
.param settle  = 100
.param periods = 4

.csparam period  = {period}
.csparam edge    = {edge}
.csparam settle  = {settle}
.csparam periods = {periods}

.include ../spice/julquad_iq.spice

* ----------------------------------------------------------------------------
* Supplies and LO
* ----------------------------------------------------------------------------
* Q lags I by a quarter period. Each lo_i_p rise (mid-edge at a whole number
* of periods plus edge/2) opens a measured period.
vsupply   vdd 0  {vdd}
vground   vss 0  0
ibias     vdd ibias  20u

vloip     lo_i_p_source 0  pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
vloin     lo_i_n_source 0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vloqp     lo_q_p_source 0  pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vloqn     lo_q_n_source 0  pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
rloip     lo_i_p_source lo_i_p  50
rloin     lo_i_n_source lo_i_n  50
rloqp     lo_q_p_source lo_q_p  50
rloqn     lo_q_n_source lo_q_n  50

* ----------------------------------------------------------------------------
* RF side of the mixer, its bias, RF idle
* ----------------------------------------------------------------------------
* The TIA legs of the bias are tied off to the rails. The 10 ohm ties stand
* in for the TIA virtual grounds, which the CMFB holds at 0.3 V.
xbias     ibias ib_gm vdd vss vdd vdd vss vdd vref vlo vdd vss  bias_iq
xrf       rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n vi_p vi_n vq_p vq_n ib_gm vlo vdd vss  julquad_iq_rf
rrfp      rf_p vss  50
rrfn      rf_n vss  50

vcommon   common 0  0.3
rvip      vi_p common  10
rvin      vi_n common  10
rvqp      vq_p common  10
rvqn      vq_n common  10

* ----------------------------------------------------------------------------
* Replica switch
* ----------------------------------------------------------------------------
* Only its in_p to out_p switch carries current. Turn-on is the gate voltage
* at which it draws 100 nA times W/L with 50 mV across it, source at 0.3 V and
* bulk at vss. The criterion holds the quad's W/L of 32u/0.13u and must
* follow it.
vgate     gate 0         {vdd}
vdrain    drain 0        0.35
vsource   source 0       0.3
vrest     rest 0         0.3
xreplica  drain rest gate vss source rest vss  quad

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Turn-on
* ----------------------------------------------------------------------------
save i(vsource)
dc vgate 0 1.4 1m
let switch_current = i(vsource)
let criterion = 100n*32/0.13
let gate_on = -1
meas dc gate_on when switch_current=criterion
if gate_on < 0
  echo "FAIL: the replica switch never reaches its turn-on current"
  quit 1
end
let turn_on_mv = 1000*gate_on
echo "turn_on_mv = $&turn_on_mv"
set turn_on = "$&gate_on"


* ----------------------------------------------------------------------------
* LO running
* ----------------------------------------------------------------------------
* The AC-coupled gates and their bias settle within settle periods. The run
* goes a period and a half past the measured ones, for the last transitions.
* The post script reads the gates on a fine grid, since a crossing read at
* the simulator's own points can fall a step's slope short.
let tstop = (settle + periods + 1.5)*period
save v(xrf.ph0) v(xrf.ph90) v(xrf.ph180) v(xrf.ph270) i(v.xrf.vsense_lo) v(vlo)
tran 1p $&tstop
let ph0 = v(xrf.ph0)
let ph90 = v(xrf.ph90)
let ph180 = v(xrf.ph180)
let ph270 = v(xrf.ph270)
let lo_supply = i(v.xrf.vsense_lo)
let bias = v(vlo)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata quarter.dat ph0 ph90 ph180 ph270 lo_supply bias

let start = settle*period + edge/2
echo "quarter_period_s = $&period"
echo "quarter_start_s = $&start"
echo "quarter_periods = $&periods"
echo "quarter_turn_on_v = $turn_on"
.endc

.end
