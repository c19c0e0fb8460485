julquad whole-mixer two-tone bench
* ============================================================================
* two_tone.sp  in-band IM3 of the whole mixer at two RF levels
* ============================================================================
* Tones at fLO + 1.5 MHz and fLO + 2.25 MHz put their IM3 products at
* 0.75 MHz and 3 MHz, inside the IF band. The window is one period of the
* 0.75 MHz spacing, which is also a whole number of periods of each RF tone.

.param flo      = 2.4e9
.param fif1     = 1.5e6
.param fif2     = 2.25e6
.param rfamp    = 5.75m
.param tstart   = 150n
.param window   = {1/(fif2 - fif1)}
.param tstop    = {tstart + window + 1n}
.param lo_run   = 1
.param lo_phase = 1

.csparam flo={flo}
.csparam fif1={fif1}
.csparam fif2={fif2}
.csparam tstart={tstart}
.csparam tstop={tstop}

.include mixer.inc

* two tones of rfamp each, differential
brfp   rf_p_src 0 v = 0.5*rfamp*(sin(2*pi*(flo + fif1)*time) + sin(2*pi*(flo + fif2)*time))
brfn   rf_n_src 0 v = -0.5*rfamp*(sin(2*pi*(flo + fif1)*time) + sin(2*pi*(flo + fif2)*time))

.save v(if_p) v(if_n) v(rf_p) v(rf_n)

.control
set wr_singlescale
set numdgt=12
set wr_vecnames

* ----------------------------------------------------------------------------
* Low level, then 6 dB up
* ----------------------------------------------------------------------------
tran 2p $&tstop 0 4p
let if_diff = v(if_p) - v(if_n)
let rf_diff = v(rf_p) - v(rf_n)
wrdata two_tone_low.dat if_diff rf_diff

alterparam rfamp = 11.5m
reset
tran 2p $&tstop 0 4p
let if_diff = v(if_p) - v(if_n)
let rf_diff = v(rf_p) - v(rf_n)
wrdata two_tone_high.dat if_diff rf_diff

echo "two_tone_lo_hz = $&flo"
echo "two_tone_if1_hz = $&fif1"
echo "two_tone_if2_hz = $&fif2"
echo "two_tone_start_s = $&tstart"
.endcontrol

.end
