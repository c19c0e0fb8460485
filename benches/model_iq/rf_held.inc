* ============================================================================
* rf_held.inc  quadrature RF side into the I TIA, ph0 held on
* ============================================================================
* The runner includes the top level and sets flo, gate_on and gate_off. The
* AC-coupled gates rest under turn-on while the LO pins are held, so each
* gate is held by a source instead: ph0 at the pulses' peak, which closes
* the I quad's direct switches, and the other three at the level between
* pulses. The devices come in the order of julquad_iq.
*
* The Q pair is clamped in place of its TIA, which comes last in the mixer
* and carries nothing while the Q quad is open. This saves a fifth of the
* run, and at tt it moved a1 by 2e-5 and the RF side's own intercept by
* 0.15 dB.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* reltol as in the 50% mixer's RF-side deck, whose compression at tt is as
* small, and the same levels, settling and windows.
.options reltol=1e-5

.param rf_source = 20m
.param tsettle   = 60n
.param periods   = 24
.param tstop     = {tsettle + 2*periods/flo + 1n}
.param fnoise    = {5*flo}

.csparam flo={flo}
.csparam tsettle={tsettle}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam fnoise={fnoise}
.csparam gate_on={gate_on}

* ----------------------------------------------------------------------------
* Mixer from its parts
* ----------------------------------------------------------------------------
xbias   ibias ib_gm ib_amp_p_i ib_amp_n_i ib_cmfb_i ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vlo vdd 0  bias_iq
xrf     rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n rg_p rg_n vq_p vq_n ib_gm vlo vdd 0  julquad_iq_rf
xifi    vi_p vi_n if_i_p if_i_n if_i_p if_i_n ib_amp_p_i ib_amp_n_i ib_cmfb_i vref vdd 0  julquad_if

* Q pair clamped
vheld   held 0 0.3
rhqp    vq_p held 10
rhqn    vq_n held 10

* ammeters between the I quad and its TIA
vmeas_p rg_p vi_p 0
vmeas_n rg_n vi_n 0

vdd     vdd 0 {vdd}
ibias   vdd ibias 20u

* LO pins in the state of ph0, as the held benches have them
vloip   lo_i_p_src 0 {vdd}
vloin   lo_i_n_src 0 0
vloqp   lo_q_p_src 0 0
vloqn   lo_q_n_src 0 {vdd}
rloip   lo_i_p_src lo_i_p 50
rloin   lo_i_n_src lo_i_n 50
rloqp   lo_q_p_src lo_q_p 50
rloqn   lo_q_n_src lo_q_n 50

* held switch gates
vgate0   xrf.ph0   0 {gate_on}
vgate90  xrf.ph90  0 {gate_off}
vgate180 xrf.ph180 0 {gate_off}
vgate270 xrf.ph270 0 {gate_off}

* RF port, one source split by noiseless E elements
vrf     rf_src 0 dc 0 sin(0 {rf_source} {flo}) ac 1
erfp    rf_p_src 0 rf_src 0 0.5
erfn    rf_n_src 0 rf_src 0 -0.5

* The source resistors are noiseless, so .noise holds the mixer's own noise.
rrfp    rf_p_src rf_p 50 noisy=0
rrfn    rf_n_src rf_n 50 noisy=0

* IF load
rlip    if_i_p 0 10k
clip    if_i_p 0 2p
rlin    if_i_n 0 10k
clin    if_i_n 0 2p

* noiseless sensors of i_p and i_n
hsens_p sens_p 0 vmeas_p 1
hsens_n sens_n 0 vmeas_n 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Noise of i_p - i_n at fLO to 5 fLO
* ----------------------------------------------------------------------------
noise v(sens_p, sens_n) vrf lin 5 $&flo $&fnoise
setplot previous
let density = onoise_spectrum*onoise_spectrum
wrdata rf_side_noise.dat density

* ----------------------------------------------------------------------------
* RF levels at fLO
* ----------------------------------------------------------------------------
setplot const
let index = 0
foreach level 20m 40m 60m
  let index = index + 1
  set label = "$&index"
  alterparam rf_source = $level
  reset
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
echo "rf_held_gate_v = $&gate_on"
.endc
