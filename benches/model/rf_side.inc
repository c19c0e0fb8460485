* ============================================================================
* rf_side.inc  held-LO RF side, TIA transimpedance and RF-side noise
* ============================================================================
* The runner sets flo and rsc_ohm.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* reltol is tightened for this deck alone. At tt the compression at the top
* level is near 1e-4, and with the header's 1e-4 the Newton error moves
* i_d/v_pin by as much from level to level. At 1e-6 the truncation error
* starts to cut the 4 ps steps unevenly, which is as noisy.
.options reltol=1e-5

* The transconductor's self-bias settles with a time constant near 60 ns, and
* its shift at each RF level is a part of the compression, so each level runs
* from its own operating point and is fitted only after tsettle.
.param rf_source = 20m
.param tsettle   = 60n
.param periods   = 24
.param tstop     = {tsettle + 2*periods/flo + 1n}
.param fnoise    = {5*flo}
.param zstart    = 10k
.param zstop     = 10meg

.csparam flo={flo}
.csparam tsettle={tsettle}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam fnoise={fnoise}
.csparam rsc_ohm={rsc_ohm}
.csparam zstart={zstart}
.csparam zstop={zstop}

* ----------------------------------------------------------------------------
* Mixer from its parts, LO held
* ----------------------------------------------------------------------------
xbias   ibias ib_gm ib_amp_p ib_amp_n ib_cmfb vref vlo vdd 0  bias
xrf     rf_p rf_n lo_p lo_n rg_p rg_n ib_gm vlo vdd 0  julquad_rf
xif     vg_p vg_n if_p if_n if_p if_n ib_amp_p ib_amp_n ib_cmfb vref vdd 0  julquad_if

* ammeters between the quad and the TIA inputs
vmeas_p rg_p vg_p 0
vmeas_n rg_n vg_n 0

* supply and reference
vdd     vdd 0 {vdd}
ibias   vdd ibias 20u

* LO held with lo_p high
vlop    lo_p_src 0 {vdd}
vlon    lo_n_src 0 0
rlop    lo_p_src lo_p 50
rlon    lo_n_src lo_n 50

* RF port, one source split by noiseless E elements
vrf     rf_src 0 dc 0 sin(0 {rf_source} {flo}) ac 1
erfp    rf_p_src 0 rf_src 0 0.5
erfn    rf_n_src 0 rf_src 0 -0.5

* The source resistors are noiseless, so .noise holds the mixer's own noise.
rrfp    rf_p_src rf_p 50 noisy=0
rrfn    rf_n_src rf_n 50 noisy=0

* IF load
rlp     if_p 0 10k
clp     if_p 0 2p
rln     if_n 0 10k
cln     if_n 0 2p

* TIA drive, open until the transimpedance sweep
isig    vg_n vg_p dc 0 ac 0
rsc     vg_p vg_n 1e12

* noiseless sensors of i_p and i_n
hsens_p sens_p 0 vmeas_p 1
hsens_n sens_n 0 vmeas_n 1

.control
set held_lo = xrf.xlo
.endc
.include ../held_gates.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Noise of i_p - i_n at fLO to 5 fLO
* ----------------------------------------------------------------------------
* The held gates' save list would leave the noise analysis without data.
save all
noise v(sens_p, sens_n) vrf lin 5 $&flo $&fnoise
setplot previous
let density = onoise_spectrum*onoise_spectrum
wrdata rf_side_noise.dat density

* ----------------------------------------------------------------------------
* Transimpedance with rsc across the TIA inputs
* ----------------------------------------------------------------------------
alter rsc = $&rsc_ohm
alter @vrf[acmag] = 0
alter @isig[acmag] = 1
save v(if_p) v(if_n)
ac dec 20 $&zstart $&zstop
let z_re = real(v(if_p) - v(if_n))
let z_im = imag(v(if_p) - v(if_n))
wrdata rf_side_z.dat z_re z_im
echo "rf_side_z_start_hz = $&zstart"
echo "rf_side_z_stop_hz = $&zstop"

* ----------------------------------------------------------------------------
* RF levels at fLO
* ----------------------------------------------------------------------------
* reset reloads the netlist, which opens rsc again, returns the switch gates
* to vlo and clears the save list, so each level holds the gates and saves
* its own vectors again. The level count lives in the const
* plot, which every later plot can see. The source amplitudes stay low
* because at slow_cold, where the RF side compresses most, the fifth order
* bends the fit above about 60 mV.
setplot const
let index = 0
foreach level 20m 40m 60m
  let index = index + 1
  set label = "$&index"
  alterparam rf_source = $level
  reset
  alter @v.xrf.xlo.vhold_d[dc] = $held_level_d
  alter @v.xrf.xlo.vhold_x[dc] = $held_level_x
  save i(vmeas_p) i(vmeas_n) v(rf_p) v(rf_n)
  tran 2p $&tstop 0 4p
  let i_d = (i(vmeas_p) - i(vmeas_n))/2
  let rf_diff = v(rf_p) - v(rf_n)
  wrdata rf_side_level{$label}.dat i_d rf_diff
end
echo "rf_side_levels = $&index"
echo "rf_side_lo_hz = $&flo"
echo "rf_side_settle_s = $&tsettle"
echo "rf_side_periods = $&periods"
.endc
