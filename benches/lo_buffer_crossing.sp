julquad LO buffer crossing bench
* ============================================================================
* lo_buffer_crossing.sp  buffered LO crossing at the coupled switch gates
* ============================================================================

.param period = 416.6667p
.param edge   = 30p
.param settle = 20n
.param stop   = {settle + 4*period}

.csparam settle={settle}
.csparam stop={stop}

* The quad is not a cell of this configuration, so its extraction with
* parallel fingers merged is read here. Its wiring adds a linear part to the
* gate capacitance, which the crossing depends on.
.include ../build/merged/quad.spice

* ----------------------------------------------------------------------------
* Supplies and LO
* ----------------------------------------------------------------------------
vsupply   vdd 0  {vdd}

vlop      lo_p_source 0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlon      lo_n_source 0  pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlop      lo_p_source lo_p  50
rlon      lo_n_source lo_n  50

* ----------------------------------------------------------------------------
* Buffers and their next stage, as in the top level
* ----------------------------------------------------------------------------
xlobp     lo_p drive_x vdd 0                  lo_buffer
xlobn     lo_n drive_d vdd 0                  lo_buffer
xcgd      lo_d drive_d  cap_cmim w=12u l=12u m=1
xcgx      lo_x drive_x  cap_cmim w=12u l=12u m=1
xrgd      lo_d gate_bias 0  rppd w=1u l=26u b=0 m=1
xrgx      lo_x gate_bias 0  rppd w=1u l=26u b=0 m=1
xquad     cc_p cc_n lo_d lo_x vg_p vg_n 0     quad

xwdrd     drive_d 0  cparasitic c=10f
xwdrx     drive_x 0  cparasitic c=10f
xwlod     lo_d 0     cparasitic c=10f
xwlox     lo_x 0     cparasitic c=10f

* The bench's gate bias stands in for the bias block's replica switch. It is
* set 100 mV above the switch turn-on voltage below.
vbias     gate_bias 0  {vdd/2}

* The 10 ohm ties stand in for the TIA virtual grounds and the coupling
* capacitor nodes, which the CMFB holds at 0.3 V.
vcommon   common 0  0.3
rccp      cc_p common  10
rccn      cc_n common  10
rvgp      vg_p common  10
rvgn      vg_n common  10

* ----------------------------------------------------------------------------
* Replica switch for the turn-on voltage
* ----------------------------------------------------------------------------
* Turn-on is the gate voltage at which the in_p to out_p switch draws
* 100 nA times W/L with 50 mV across it, source at 0.3 V, bulk at vss.
* The criterion holds the quad's W/L of 32u/0.13u and must follow it.
vgate     gate 0     {vdd}
vdrain    drain 0    0.35
vsource   source 0   0.3
vrest     rest 0     0.3
xreplica  drain rest gate 0 source rest 0  quad

.control
set num_threads=1

* turn-on
save i(vsource)
dc vgate 0 1.4 1m
let switch_current = i(vsource)
let criterion = 100n*32/0.13
meas dc gate_on when switch_current=criterion
let turn_on_mv = 1000*gate_on
echo "turn_on_mv = $&turn_on_mv"
set turn_on = "$&turn_on_mv"
let bias_level = gate_on + 0.1
alter @vbias[dc] = $&bias_level

* LO running, settle of ten gate time constants, then four whole periods
save v(lo_d) v(lo_x)
tran 1p $&stop 0 1p
let gate_mean = (v(lo_d) + v(lo_x))/2
meas tran mean avg gate_mean from=$&settle to=$&stop
meas tran rise1 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=1
meas tran rise2 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=2
meas tran rise3 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=3
meas tran rise4 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle rise=4
meas tran fall1 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=1
meas tran fall2 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=2
meas tran fall3 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=3
meas tran fall4 find v(lo_d) when v(lo_d)=v(lo_x) td=$&settle fall=4

let crossing_mv = 1000*(rise1+rise2+rise3+rise4+fall1+fall2+fall3+fall4)/8
let gate_mean_mv = 1000*mean
let crossing_skew_mv = crossing_mv - gate_mean_mv
let crossing_margin_mv = crossing_mv - $turn_on
echo "crossing_mv = $&crossing_mv"
echo "gate_mean_mv = $&gate_mean_mv"
echo "crossing_skew_mv = $&crossing_skew_mv"
echo "crossing_margin_mv = $&crossing_margin_mv"
.endc

.end
