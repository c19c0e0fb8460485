* ============================================================================
* replica.inc  running quad's resistance beside the held mixer
* ============================================================================
* The runner sets flo. The mixer is placed first and held, so the replica
* draws the same mismatch at each seed as it did beside the running mixer,
* while its own short transient leaves the three-phase run without it.

.param lo_run   = 0
.param lo_phase = 1
.include ../mixer.inc
.include ../held_gates.inc

* RF port idle
vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* quad_resistance.inc sets this element, which has no analysis here
rsc    xdut.xrf.cc_p xdut.xrf.cc_n 1e12

.include ../quad_resistance.inc
