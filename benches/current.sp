julquad supply current bench
* ============================================================================
* current.sp  supply current with the LO running and RF idle
* ============================================================================

.param flo      = 2.4e9
.param tsettle  = 50n
.param periods  = 48
.param tstop    = {tsettle + periods/flo}
.param lo_run   = 1
.param lo_phase = 1

.csparam tsettle={tsettle}
.csparam tstop={tstop}

.include mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

.save i(vdd) v(if_p) v(if_n)

.control
tran 2p $&tstop 0 4p

* The 20 uA reference hangs from vdd, so the figure includes it.
meas tran idd avg i(vdd) from=$&tsettle to=$&tstop
let supply_ma = -idd*1000
echo "supply_ma = $&supply_ma"

let if_diff = v(if_p) - v(if_n)
meas tran offset_running avg if_diff from=$&tsettle to=$&tstop
let offset_running_mv = offset_running*1000
echo "offset_running_mv = $&offset_running_mv"
.endcontrol

.end
