* ============================================================================
* supply.inc  supply rejection referred to conversion gain
* ============================================================================
* The runner sets fratio to the ripple frequency, and rsc_ohm as for gain.inc.

.include gain.inc

.control
* 1 MHz supply ripple to the differential IF
alter @isig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
let hripple = db(v(if_p) - v(if_n))
meas ac ripple_gain_db find hripple at=1e6
echo "ripple_gain_db = $&ripple_gain_db"
.endcontrol
