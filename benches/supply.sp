julquad supply rejection bench
* ============================================================================
* supply.sp  supply rejection referred to conversion gain
* ============================================================================

.include three_phase.inc
.include quad_resistance.inc

.control
* held-LO IF response, 1 MHz against 10 kHz
ac dec 20 10k 10meg
let hif = db(v(if_p) - v(if_n))
meas ac h_low find hif at=10e3
meas ac h_if find hif at=1e6
let ratio = h_if - h_low
echo "if_ratio_db = $&ratio"

* 1 MHz supply ripple to the differential IF
alter @isig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
let hripple = db(v(if_p) - v(if_n))
meas ac ripple_gain_db find hripple at=1e6
echo "ripple_gain_db = $&ripple_gain_db"
.endcontrol

.end
