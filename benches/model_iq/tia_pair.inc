* ============================================================================
* tia_pair.inc  both TIAs at 3 MHz with the running quads' admittance
* ============================================================================
* The runner includes the top level and sets flo and the running admittance
* y_ii, y_iq, y_qi, y_qq (S). The operating point gives each pair's input
* common mode, at which the RF side's clamps are set.
*
* An RF side is placed between the bias and the TIAs, held and tied off,
* only so that every device draws the same mismatch as in the model's decks
* at the same seed. Its quads stay open and its outputs reach no TIA.

.param tlo      = {1/flo}
.param fif      = 3meg

.csparam fif={fif}

xbias   ibias ib_gm ib_amp_p_i ib_amp_n_i ib_cmfb_i ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vlo vdd 0  bias_iq
xrf     rf_p rf_n lo_i_p lo_i_n lo_i_p lo_i_n held_ip held_in held_qp held_qn ib_gm vlo vdd 0  julquad_iq_rf
xifi    vi_p vi_n if_i_p if_i_n if_i_p if_i_n ib_amp_p_i ib_amp_n_i ib_cmfb_i vref vdd 0  julquad_if
xifq    vq_p vq_n if_q_p if_q_n if_q_p if_q_n ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vdd 0  julquad_if

vdd     vdd 0 {vdd}
ibias   vdd ibias 20u

* ----------------------------------------------------------------------------
* Held RF side
* ----------------------------------------------------------------------------
* Both I pins low, so every AND is low
vloi    lo_i_p 0 0
vloq    lo_i_n 0 0
rrfp    rf_p 0 50
rrfn    rf_n 0 50
vheld   held 0 0.3
rhip    held_ip held 10
rhin    held_in held 10
rhqp    held_qp held 10
rhqn    held_qn held 10

* ----------------------------------------------------------------------------
* IF loads
* ----------------------------------------------------------------------------
rlip    if_i_p 0 10k
clip    if_i_p 0 2p
rlin    if_i_n 0 10k
clin    if_i_n 0 2p
rlqp    if_q_p 0 10k
clqp    if_q_p 0 2p
rlqn    if_q_n 0 10k
clqn    if_q_n 0 2p

* ----------------------------------------------------------------------------
* Running quads and Norton drive
* ----------------------------------------------------------------------------
* Each transconductance draws current from the pair it sits across, (p - n)/2,
* per volt across the pair that controls it, and loads no common mode.
gyii    vi_p vi_n  vi_p vi_n  {y_ii}
gyiq    vi_p vi_n  vq_p vq_n  {y_iq}
gyqi    vq_p vq_n  vi_p vi_n  {y_qi}
gyqq    vq_p vq_n  vq_p vq_n  {y_qq}

* (p - n)/2 of the current into each pair is the AC magnitude
idrvi   vi_n vi_p  dc 0 ac 0
idrvq   vq_n vq_p  dc 0 ac 0

.control
* ngspice buffers what it prints and not its notes, so a note of a later
* analysis can split a printed line. Every figure is kept in a variable and
* printed once the last analysis has run.
op
let cm_i = (v(vi_p) + v(vi_n))/2
let cm_q = (v(vq_p) + v(vq_n))/2
set cm_i = "$&cm_i"
set cm_q = "$&cm_q"

foreach index 1 2
  if $index = 1
    alter @idrvi[acmag] = 1
    alter @idrvq[acmag] = 0
  else
    alter @idrvi[acmag] = 0
    alter @idrvq[acmag] = 1
  end
  ac lin 1 $&fif $&fif
  let hz = real(frequency)
  let out_i = v(if_i_p) - v(if_i_n)
  let out_q = v(if_q_p) - v(if_q_n)
  let i_re = real(out_i)
  let i_im = imag(out_i)
  let q_re = real(out_q)
  let q_im = imag(out_q)
  set hz = "$&hz"
  set i_re_{$index} = "$&i_re"
  set i_im_{$index} = "$&i_im"
  set q_re_{$index} = "$&q_re"
  set q_im_{$index} = "$&q_im"
end

echo "tia_pair_cm_i_v = $cm_i"
echo "tia_pair_cm_q_v = $cm_q"
echo "tia_pair_hz_1 = $hz"
echo "tia_pair_ii_re_1 = $i_re_1"
echo "tia_pair_ii_im_1 = $i_im_1"
echo "tia_pair_qi_re_1 = $q_re_1"
echo "tia_pair_qi_im_1 = $q_im_1"
echo "tia_pair_iq_re_1 = $i_re_2"
echo "tia_pair_iq_im_1 = $i_im_2"
echo "tia_pair_qq_re_1 = $q_re_2"
echo "tia_pair_qq_im_1 = $q_im_2"
.endc
