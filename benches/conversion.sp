julquad three-phase conversion bench
* ============================================================================
* conversion.sp  three-phase conversion gain of julquad
* ============================================================================

.include three_phase.inc
.include quad_resistance.inc

.control
* held-LO IF response, 3 MHz against 10 kHz
ac dec 20 10k 10meg
let hif = db(v(if_p) - v(if_n))
meas ac h_low find hif at=10e3
meas ac h_if find hif at=3e6
let ratio = h_if - h_low
echo "if_ratio_db = $&ratio"
.endcontrol

.end
