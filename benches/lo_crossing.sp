julquad LO crossing bench
* ============================================================================
* lo_crossing.sp  LO gate crossing against switch turn-on
* ============================================================================

.param period = 416.6667p
.param edge   = 30p
.param settle = 20n
.param stop   = {settle + 4*period}

.csparam settle={settle}
.csparam stop={stop}

.include ../spice/julquad.spice

* ----------------------------------------------------------------------------
* Supplies, bias and LO
* ----------------------------------------------------------------------------
* The bias block has a supply of its own, so vsupply carries the LO alone.
vsupply   vdd 0       {vdd}
vbias     vdd_bias 0  {vdd}
ibias     vdd_bias ibias  20u
xbias     ibias 0 vdd_bias 0 vdd_bias vref vlo vdd_bias 0  bias

vlop      lo_p_source 0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlon      lo_n_source 0  pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlop      lo_p_source lo_p  50
rlon      lo_n_source lo_n  50

* ----------------------------------------------------------------------------
* LO drive and quad, as in the top level
* ----------------------------------------------------------------------------
xlo       lo_p lo_n lo_d lo_x vlo vdd 0       julquad_lo
xquad     cc_p cc_n lo_d lo_x vg_p vg_n 0     quad

* The 10 ohm ties stand in for the TIA virtual grounds and the Cc nodes,
* which the CMFB holds at vref (0.3 V at tt). They follow the bias block's
* vref, since the replica switch tracks it.
ecommon   common 0  vref 0 1
rccp      cc_p common  10
rccn      cc_n common  10
rvgp      vg_p common  10
rvgn      vg_n common  10

* ----------------------------------------------------------------------------
* Replica switch
* ----------------------------------------------------------------------------
* Only its in_p to out_p switch carries current. Turn-on is the gate voltage
* at which it draws 100 nA times W/L with 50 mV across it, source at vref
* and bulk at vss. The criterion holds the quad's W/L of 32u/0.13u and must
* follow it.
vgate     gate 0         {vdd}
edrain    drain drain_offset  vref 0 1
vdrain    drain_offset 0 0.05
esource   source_ref 0   vref 0 1
vsource   source source_ref  0
erest     rest 0         vref 0 1
xreplica  drain rest gate 0 source rest 0  quad

.control
set num_threads=1

* turn-on and Ron
save i(vsource) v(vref) v(vlo)
dc vgate 0 1.4 1m
let switch_current = i(vsource)
let criterion = 100n*32/0.13
meas dc gate_on when switch_current=criterion
let turn_on_mv = 1000*gate_on
echo "turn_on_mv = $&turn_on_mv"
set turn_on = "$&turn_on_mv"

op
let vref_mv = 1000*v(vref)
let vlo_mv = 1000*v(vlo)
echo "vref_mv = $&vref_mv"
echo "vlo_mv = $&vlo_mv"
dc vdrain -1m 1m 1m
let ron_ohm = 2m/(i(vsource)[2]-i(vsource)[0])
echo "ron_ohm = $&ron_ohm"

* LO running, settle of ten gate time constants, then four whole periods
save v(lo_d) v(lo_x) i(vsupply)
tran 1p $&stop 0 1p
let gate_mean = (v(lo_d) + v(lo_x))/2
meas tran mean avg gate_mean from=$&settle to=$&stop
meas tran top_d max v(lo_d) from=$&settle to=$&stop
meas tran top_x max v(lo_x) from=$&settle to=$&stop
meas tran bottom_d min v(lo_d) from=$&settle to=$&stop
meas tran bottom_x min v(lo_x) from=$&settle to=$&stop
meas tran rise1 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=1
meas tran rise2 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=2
meas tran rise3 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=3
meas tran rise4 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=4
meas tran fall1 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=1
meas tran fall2 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=2
meas tran fall3 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=3
meas tran fall4 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=4
meas tran supply avg i(vsupply) from=$&settle to=$&stop

let crossing_mv = 1000*(rise1+rise2+rise3+rise4+fall1+fall2+fall3+fall4)/8
let crossing_margin_mv = crossing_mv - $turn_on
let gate_mean_mv = 1000*mean
let crossing_skew_mv = crossing_mv - gate_mean_mv
let gate_max_mv = 1000*max(top_d, top_x)
let gate_min_mv = 1000*min(bottom_d, bottom_x)
let lo_current_ma = -1000*supply
echo "crossing_mv = $&crossing_mv"
echo "crossing_margin_mv = $&crossing_margin_mv"
echo "gate_mean_mv = $&gate_mean_mv"
echo "crossing_skew_mv = $&crossing_skew_mv"
echo "gate_max_mv = $&gate_max_mv"
echo "gate_min_mv = $&gate_min_mv"
echo "lo_current_ma = $&lo_current_ma"
.endc

.end
