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
let tstop = (settle + periods + 1.5)*period
save v(xrf.ph0) v(xrf.ph90) v(xrf.ph180) v(xrf.ph270) i(v.xrf.vsense_lo) v(vlo)
tran 1p $&tstop
let von = $turn_on
let t_first = settle*period + edge/2
let t_last  = (settle + periods)*period + edge/2

* Two adjacent gates are both as high as their lower one, (a + b - |a - b|)/2,
* so the highest crossing is the peak of that over the measured periods.
set phases = ( ph0 ph90 ph180 ph270 ph0 )
let worst_crossing = -1e9
let entry = 1
while entry <= 4
  let following = entry + 1
  set phase = $phases[$&entry]
  set next  = $phases[$&following]
  let lower = (v(xrf.$phase) + v(xrf.$next) - abs(v(xrf.$phase) - v(xrf.$next)))/2
  let pair_crossing = -1e9
  meas tran pair_crossing max lower from=$&t_first to=$&t_last
  if pair_crossing < -1e8
    echo "FAIL: no crossing of $phase and $next measured"
    quit 1
  end
  let pair_mv = 1000*pair_crossing
  echo "crossing_{$phase}_{$next}_mv = $&pair_mv"
  let worst_crossing = max(worst_crossing, pair_crossing)
  let entry = entry + 1
end
let crossing_mv = 1000*worst_crossing
let crossing_margin_mv = 1000*(von - worst_crossing)
echo "crossing_mv = $&crossing_mv"
echo "crossing_margin_mv = $&crossing_margin_mv"

* No gate above turn-on. The step, 1 under turn-on and 0 above it, is built
* from abs(), since a comparison makes no vector.
let highest_01 = (v(xrf.ph0) + v(xrf.ph90) + abs(v(xrf.ph0) - v(xrf.ph90)))/2
let highest_23 = (v(xrf.ph180) + v(xrf.ph270) + abs(v(xrf.ph180) - v(xrf.ph270)))/2
let highest = (highest_01 + highest_23 + abs(highest_01 - highest_23))/2
let dark = (von - highest + abs(von - highest))/(2*abs(von - highest) + 1e-12)
let gap_fraction = -1
meas tran gap_fraction avg dark from=$&t_first to=$&t_last
if gap_fraction < 0
  echo "FAIL: no gap measured"
  quit 1
end
echo "gap_fraction = $&gap_fraction"

* Highest gate voltage, against the kit's 1.5 V between any two terminals
let gate_top = -1
meas tran gate_top max highest from=$&t_first to=$&t_last
echo "gate_top_v = $&gate_top"

* Mean supply current of the four cells, and the gate bias
let supply = -1
let bias = -1
meas tran supply avg i(v.xrf.vsense_lo) from=$&t_first to=$&t_last
meas tran bias avg v(vlo) from=$&t_first to=$&t_last
if (supply < 0) | (bias < 0)
  echo "FAIL: no supply current or gate bias measured"
  quit 1
end
let lo_current_ma = 1000*supply
echo "lo_current_ma = $&lo_current_ma"
echo "gate_bias_v = $&bias"

* ----------------------------------------------------------------------------
* Width and centre of each phase
* ----------------------------------------------------------------------------
* At turn-on, the centre counted from the lo_i_p rise of its period. A phase
* with no whole pulse in its quarter leaves these figures out and says so,
* and the crossing above is what judges it.
let centre = vector(4)
let found = 1
let entry = 1
while entry <= 4
  set phase = $phases[$&entry]
  let width_sum  = 0
  let centre_sum = 0
  let period_index = 0
  while period_index < periods
    let t_period = (settle + period_index)*period + edge/2
    let t_search = t_period + ((entry - 1)/4 - 1/8)*period
    let t_on  = -1
    let t_off = -1
    meas tran t_on  when v(xrf.$phase)=$&von rise=1 td=$&t_search
    meas tran t_off when v(xrf.$phase)=$&von fall=1 td=$&t_on
    if (t_on < t_search) | (t_off < t_on) | (t_on > t_search + period/2)
      let found = 0
    end
    let width_sum  = width_sum + t_off - t_on
    let centre_sum = centre_sum + (t_on + t_off)/2 - t_period
    let period_index = period_index + 1
  end
  let width_ps  = 1e12*width_sum/periods
  let centre[entry - 1] = centre_sum/periods
  let centre_ps = 1e12*centre_sum/periods
  if found = 1
    echo "{$phase}_width_ps = $&width_ps"
    echo "{$phase}_centre_ps = $&centre_ps"
  end
  let entry = entry + 1
end
if found = 1
  let spacing_error = 0
  let slot = 0
  while slot < 4
    let later = slot + 1 - 4*floor((slot + 1)/4)
    let spacing = centre[later] - centre[slot]
    let spacing = spacing - period*floor(spacing/period)
    let spacing_error = max(spacing_error, abs(spacing - period/4))
    let slot = slot + 1
  end
  let spacing_error_ps = 1e12*spacing_error
  echo "spacing_error_ps = $&spacing_error_ps"
else
  echo "spacing: a phase has no whole pulse above turn-on in its quarter, widths not measured"
end
.endc

.end
