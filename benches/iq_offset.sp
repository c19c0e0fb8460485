julquad_iq offset bench
* ============================================================================
* iq_offset.sp  differential IF offset of each path, LO held
* ============================================================================
* A held LO leaves every AC-coupled switch gate at its bias, under turn-on,
* whichever phase the LO pins stand in, so one held state serves both paths.

.param flo      = 2.4e9
.param lo_run   = 0
.param lo_i     = 1
.param lo_q     = 0

.include iq_mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

.include iq_ranges.inc

.control
let offset_i_mv = abs(1000*(v(if_i_p) - v(if_i_n)))
let offset_q_mv = abs(1000*(v(if_q_p) - v(if_q_n)))
let offset_mv = max(offset_i_mv, offset_q_mv)
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
