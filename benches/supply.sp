julquad supply rejection bench
* ============================================================================
* supply.sp  supply rejection referred to conversion gain
* ============================================================================

* the IF ratio of the conversion gain is taken at the ripple frequency
.param fratio = 1e6
.include three_phase.inc
.include quad_resistance.inc
.include if_ratio.inc

.control
* 1 MHz supply ripple to the differential IF
alter @isig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
let hripple = db(v(if_p) - v(if_n))
meas ac ripple_gain_db find hripple at=1e6
echo "ripple_gain_db = $&ripple_gain_db"
.endcontrol

.end
