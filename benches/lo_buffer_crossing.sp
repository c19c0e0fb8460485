julquad LO buffer crossing bench
* ============================================================================
* lo_buffer_crossing.sp  buffered LO crossing against switch turn-on
* ============================================================================

.param period = 416.6667p
.param edge   = 30p

* The quad is not a drawn cell of this configuration, so its schematic
* netlist is read here.
.include ../build/xschem/quad.spice

* ----------------------------------------------------------------------------
* Supplies and LO
* ----------------------------------------------------------------------------
vsupply   vdd 0  {vdd}
vground   vss 0  0

vlop      lo_p_source 0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlon      lo_n_source 0  pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlop      lo_p_source lo_p  50
rlon      lo_n_source lo_n  50

* ----------------------------------------------------------------------------
* Buffers driving the quad, as in the top level
* ----------------------------------------------------------------------------
xlobp     lo_p lo_x vdd vss                   lo_buffer
xlobn     lo_n lo_d vdd vss                   lo_buffer
xquad     cc_p cc_n lo_d lo_x vg_p vg_n vss   quad

xwlod     lo_d vss  cparasitic c=30f
xwlox     lo_x vss  cparasitic c=30f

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
xreplica  drain rest gate vss source rest vss  quad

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

* five periods to settle, then four whole periods
save v(lo_d) v(lo_x)
tran 1p 3.8n
meas tran rise1 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n rise=1
meas tran rise2 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n rise=2
meas tran rise3 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n rise=3
meas tran rise4 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n rise=4
meas tran fall1 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n fall=1
meas tran fall2 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n fall=2
meas tran fall3 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n fall=3
meas tran fall4 find v(lo_d) when v(lo_d)=v(lo_x) td=2.083333n fall=4

let crossing_mv = 1000*(rise1+rise2+rise3+rise4+fall1+fall2+fall3+fall4)/8
let crossing_margin_mv = crossing_mv - $turn_on
echo "crossing_mv = $&crossing_mv"
echo "crossing_margin_mv = $&crossing_margin_mv"
.endc

.end
