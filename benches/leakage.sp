julquad LO leakage bench
* ============================================================================
* leakage.sp  LO leakage at the RF pins into the source
* ============================================================================

.param flo      = 2.4e9
.param tstart   = 40n
.param periods  = 24
.param tstop    = {tstart + periods/flo + 1n}
.param lo_run   = 1
.param lo_phase = 1

.csparam flo={flo}
.csparam tstart={tstart}
.csparam periods={periods}
.csparam tstop={tstop}

.include mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* The Cc nodes show the LO that the quads couple back from their gates,
* which they also mix down to a running offset.
.save v(rf_p) v(rf_n) v(xdut.xrf.cc_p) v(xdut.xrf.cc_n)

.control
tran 1p $&tstop 0 2p
let rf_diff = v(rf_p) - v(rf_n)
let cc_diff = v(xdut.xrf.cc_p) - v(xdut.xrf.cc_n)
set wr_singlescale
set wr_vecnames
wrdata leakage.dat rf_diff cc_diff

echo "leak_lo_hz = $&flo"
echo "leak_start_s = $&tstart"
echo "leak_periods = $&periods"
.endcontrol

.end
