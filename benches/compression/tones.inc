* ============================================================================
* tones.inc  julquad with a wanted and a stepped RF tone
* ============================================================================
* The runner sets the tone frequencies and source amplitudes, the window
* start and length, and step_max. A single-tone run has a_wanted 0 and
* reads the stepped tone as the wanted one.

.param lo_run   = 1
.param lo_phase = 1
.param tstop    = {start + window + 1n}

.include ../mixer.inc

brfp   rf_p_src 0 v = 0.5*(a_wanted*sin(2*pi*f_wanted*time) + a_stepped*sin(2*pi*f_stepped*time))
brfn   rf_n_src 0 v = -0.5*(a_wanted*sin(2*pi*f_wanted*time) + a_stepped*sin(2*pi*f_stepped*time))

.save v(if_p) v(if_n) v(rf_p) v(rf_n)

.csparam tstop={tstop}
.csparam step_max={step_max}

.control
tran 2p $&tstop 0 $&step_max
let if_diff = v(if_p) - v(if_n)
let rf_diff = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata tones.dat if_diff rf_diff
.endc
