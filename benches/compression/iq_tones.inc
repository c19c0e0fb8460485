* ============================================================================
* iq_tones.inc  julquad_iq with a wanted and a stepped RF tone
* ============================================================================
* As tones.inc, for both paths of the quadrature mixer.

.param lo_run   = 1
.param lo_i     = 1
.param lo_q     = 0
.param tstop    = {start + window + 1n}

.include ../iq_mixer.inc

brfp   rf_p_src 0 v = 0.5*(a_wanted*sin(2*pi*f_wanted*time) + a_stepped*sin(2*pi*f_stepped*time))
brfn   rf_n_src 0 v = -0.5*(a_wanted*sin(2*pi*f_wanted*time) + a_stepped*sin(2*pi*f_stepped*time))

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_p) v(rf_n)

.csparam tstop={tstop}
.csparam step_max={step_max}

.control
tran 2p $&tstop 0 $&step_max
let if_i_diff = v(if_i_p) - v(if_i_n)
let if_q_diff = v(if_q_p) - v(if_q_n)
let rf_diff = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata tones.dat if_i_diff if_q_diff rf_diff
.endc
