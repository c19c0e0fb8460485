julquad IF response bench
* ============================================================================
* if_response.sp  held-LO IF response at the coupling-capacitor nodes
* ============================================================================

.param flo      = 2.4e9
.param lo_run   = 0
.param lo_phase = 1

.include mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* Norton drive across the coupling-capacitor nodes, its resistance set to
* the running quad's
isig   xdut.xrf.cc_n xdut.xrf.cc_p dc 0 ac 1
rsc    xdut.xrf.cc_p xdut.xrf.cc_n 1e12

.include held_gates.inc
.include ranges.inc
.include quad_resistance.inc

.control
save v(if_p) v(if_n)
ac dec 20 100k 10meg
let hif = db(v(if_p) - v(if_n))
meas ac h_1m find hif at=1e6
meas ac h_3m find hif at=3e6
let flatness = h_3m - h_1m
echo "flatness_db = $&flatness"
.endcontrol

.end
