julquad_iq tone conversion bench
* ============================================================================
* iq_tone.sp  2.403 GHz tone to the complex IF of the quadrature mixer
* ============================================================================

.param flo      = 2.4e9
.param fif      = 3e6
.param frf      = {flo + fif}
.param rfamp    = 20m
.param tstart   = 150n
.param periods  = 1
.param tstop    = {tstart + periods/fif + 1n}
.param lo_run   = 1
.param lo_i     = 1
.param lo_q     = 0

.csparam frf={frf}
.csparam fif={fif}
.csparam tstart={tstart}
.csparam periods={periods}
.csparam tstop={tstop}

.include iq_mixer.inc

vrfp   rf_p_src 0 sin(0 {rfamp/2} {frf})
vrfn   rf_n_src 0 sin(0 {rfamp/2} {frf} 0 0 180)

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_p) v(rf_n)

.control
tran 2p $&tstop 0 4p
let if_i_diff = v(if_i_p) - v(if_i_n)
let if_q_diff = v(if_q_p) - v(if_q_n)
let rf_diff = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata iq_tone.dat if_i_diff if_q_diff rf_diff

echo "tone_rf_hz = $&frf"
echo "tone_if_hz = $&fif"
echo "tone_start_s = $&tstart"
echo "tone_periods = $&periods"
.endcontrol

.end
