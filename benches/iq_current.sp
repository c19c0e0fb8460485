julquad_iq supply current bench
* ============================================================================
* iq_current.sp  supply current of the quadrature mixer, LO running
* ============================================================================

.param flo      = 2.4e9
.param tsettle  = 50n
.param periods  = 48
.param tstop    = {tsettle + periods/flo}
.param lo_run   = 1
.param lo_i     = 1
.param lo_q     = 0

.csparam tsettle={tsettle}
.csparam tstop={tstop}

.include iq_mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

.save i(vdd) i(v.xdut.xrf.vsense_lo) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
tran 2p $&tstop 0 4p

* The 20 uA reference hangs from vdd, so the figure includes it.
meas tran idd avg i(vdd) from=$&tsettle to=$&tstop
meas tran ilo avg i(v.xdut.xrf.vsense_lo) from=$&tsettle to=$&tstop
let supply_ma = -idd*1000
let lo_share_ma = ilo*1000
echo "supply_ma = $&supply_ma"
echo "lo_share_ma = $&lo_share_ma"

let if_i_diff = v(if_i_p) - v(if_i_n)
let if_q_diff = v(if_q_p) - v(if_q_n)
meas tran offset_i_running avg if_i_diff from=$&tsettle to=$&tstop
meas tran offset_q_running avg if_q_diff from=$&tsettle to=$&tstop
let offset_i_running_mv = offset_i_running*1000
let offset_q_running_mv = offset_q_running*1000
echo "offset_i_running_mv = $&offset_i_running_mv"
echo "offset_q_running_mv = $&offset_q_running_mv"
.endcontrol

.end
