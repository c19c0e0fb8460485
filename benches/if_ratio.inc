* ============================================================================
* if_ratio.inc  held-LO IF response at fratio against 10 kHz
* ============================================================================
* Follows three_phase.inc, once rsc holds the running quad's resistance.

.control
* held-LO IF response, fratio against 10 kHz
ac dec 20 10k 10meg
let hif = db(v(if_p) - v(if_n))
meas ac h_low find hif at=10e3
meas ac h_if find hif at=$&fratio
let ratio = h_if - h_low
echo "if_ratio_db = $&ratio"
.endcontrol
