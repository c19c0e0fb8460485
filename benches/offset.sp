julquad offset bench
* ============================================================================
* offset.sp  differential IF offset, mean of both held LO phases
* ============================================================================

.param flo      = 2.4e9
.param lo_run   = 0
.param lo_phase = 1

.include mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* LO held with lo_p high
.include held_gates.inc
.include ranges.inc

.control
let offset_lo_p_mv = 1000*(v(if_p) - v(if_n))
echo "offset_lo_p_mv = $&offset_lo_p_mv"
set offset_lo_p_mv = "$&offset_lo_p_mv"
alterparam lo_phase = 0
reset
.endc

* LO held with lo_n high
.include held_gates.inc
.include ranges.inc

.control
let offset_lo_n_mv = 1000*(v(if_p) - v(if_n))
echo "offset_lo_n_mv = $&offset_lo_n_mv"
let offset_mv = abs($offset_lo_p_mv + offset_lo_n_mv)/2
echo "offset_mv = $&offset_mv"
.endc

.end
