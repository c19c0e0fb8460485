* ============================================================================
* tia.inc  TIA pair at IF with the running admittance
* ============================================================================
* The runner includes the top level and sets flo, the running admittance
* y_ii, y_iq, y_qi and y_qq (S), and itone_low and itone_high (I drive
* amplitude per tone, A). The devices come in the order of julquad_iq, with
* the RF side held and open as in tia_pair.inc.
*
* Each own term is a resistor of 1/y, which stands for the kT/C noise of the
* switched Cc nodes, as the running quad's resistance does in the 50%
* mixer's TIA deck. The cross terms are noiseless transconductances.

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Pair k has tones at (k + 1) and (k + 2) times the spacing, so the window,
* one period of the spacing, holds whole periods of every tone and product.
.param spacing  = 0.5e6
.param pair     = 1
.param fa       = {(pair + 1)*spacing}
.param fb       = {fa + spacing}
.param itone    = {itone_low}
.param tsettle  = 1u
.param tstep    = 2n
.param tstop    = {tsettle + 1/spacing + 10n}
.param trecord  = {tsettle - 10n}

.csparam fa={fa}
.csparam fb={fb}
.csparam spacing={spacing}
.csparam itone_low={itone_low}
.csparam itone_high={itone_high}
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam trecord={trecord}

.option noinit

* ----------------------------------------------------------------------------
* Bias, held RF side and both TIAs
* ----------------------------------------------------------------------------
xbias   ibias ib_gm ib_amp_p_i ib_amp_n_i ib_cmfb_i ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vlo vdd 0  bias_iq
xrf     rf_p rf_n lo_i_p lo_i_n lo_i_p lo_i_n held_ip held_in held_qp held_qn ib_gm vlo vdd 0  julquad_iq_rf
xifi    vi_p vi_n if_i_p if_i_n if_i_p if_i_n ib_amp_p_i ib_amp_n_i ib_cmfb_i vref vdd 0  julquad_if
xifq    vq_p vq_n if_q_p if_q_n if_q_p if_q_n ib_amp_p_q ib_amp_n_q ib_cmfb_q vref vdd 0  julquad_if

vdd     vdd 0 {vdd}
ibias   vdd ibias 20u

* Both I pins low, so every pulse generator rests low
vloi    lo_i_p 0 0
vloq    lo_i_n 0 0
rrfp    rf_p 0 50
rrfn    rf_n 0 50
vheld   held 0 0.3
rhip    held_ip held 10
rhin    held_in held 10
rhqp    held_qp held 10
rhqn    held_qn held 10

* The load is the next stage, whose noise is its own.
rlip    if_i_p 0 10k noisy=0
clip    if_i_p 0 2p
rlin    if_i_n 0 10k noisy=0
clin    if_i_n 0 2p
rlqp    if_q_p 0 10k noisy=0
clqp    if_q_p 0 2p
rlqn    if_q_n 0 10k noisy=0
clqn    if_q_n 0 2p

* ----------------------------------------------------------------------------
* Running admittance
* ----------------------------------------------------------------------------
rsci    vi_p vi_n  {1/y_ii}
rscq    vq_p vq_n  {1/y_qq}
gyiq    vi_p vi_n  vq_p vq_n  {y_iq}
gyqi    vq_p vq_n  vi_p vi_n  {y_qi}

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* Norton currents, (p - n)/2 into each pair. The wanted channel's Q drive
* lags its I drive by 90 deg.
idrvi   vi_n vi_p  dc 0 ac 0
idrvq   vq_n vq_p  dc 0 ac 0
itonai  vi_n vi_p  dc 0 sin(0 {itone} {fa})
itonbi  vi_n vi_p  dc 0 sin(0 {itone} {fb})
itonaq  vq_n vq_p  dc 0 sin(0 {itone} {fa} 0 0 -90)
itonbq  vq_n vq_p  dc 0 sin(0 {itone} {fb} 0 0 -90)

* ----------------------------------------------------------------------------
* Poly resistor of the Rf geometry, and the temperature it sees
* ----------------------------------------------------------------------------
xrchk   rchk 0 0    rppd w=1u l=10.2u b=0 m=1
ichk    0 rchk      dc 0 ac 1
btemp   tcelsius 0  v = temper
rtemp   tcelsius 0  1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Operating point and temperature
* ----------------------------------------------------------------------------
op
let cm_in_i  = (v(vi_p) + v(vi_n))/2
let cm_in_q  = (v(vq_p) + v(vq_n))/2
let cm_out_i = (v(if_i_p) + v(if_i_n))/2
let cm_out_q = (v(if_q_p) + v(if_q_n))/2
let celsius  = v(tcelsius)
echo "tia_input_cm_i_v = $&cm_in_i"
echo "tia_input_cm_q_v = $&cm_in_q"
echo "tia_output_cm_i_v = $&cm_out_i"
echo "tia_output_cm_q_v = $&cm_out_q"
echo "tia_temperature_c = $&celsius"

* ----------------------------------------------------------------------------
* Transfer of each drive to both outputs, 0.5 to 3 MHz
* ----------------------------------------------------------------------------
foreach drive i q
  if $drive = i
    alter @idrvi[acmag] = 1
    alter @idrvq[acmag] = 0
  else
    alter @idrvi[acmag] = 0
    alter @idrvq[acmag] = 1
  end
  ac lin 6 $&spacing 3meg
  let i_re = real(v(if_i_p) - v(if_i_n))
  let i_im = imag(v(if_i_p) - v(if_i_n))
  let q_re = real(v(if_q_p) - v(if_q_n))
  let q_im = imag(v(if_q_p) - v(if_q_n))
  wrdata tia_drive_{$drive}.dat i_re i_im q_re q_im
end
alter @idrvq[acmag] = 0
alter @idrvi[acmag] = 1

* ----------------------------------------------------------------------------
* Output noise of each path
* ----------------------------------------------------------------------------
noise v(if_i_p, if_i_n) idrvi dec 20 100k 10meg
setplot previous
wrdata tia_noise_i.dat onoise_spectrum
noise v(if_q_p, if_q_n) idrvi dec 20 100k 10meg
setplot previous
wrdata tia_noise_q.dat onoise_spectrum

* ----------------------------------------------------------------------------
* Rppd resistance and noise at 1 MHz
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let resistance = mag(v(rchk))
echo "tia_resistor_ohm = $&resistance"
noise v(rchk) ichk lin 3 0.5meg 1.5meg
setplot previous
let density = onoise_spectrum[1]^2
echo "tia_resistor_density = $&density"

* ----------------------------------------------------------------------------
* Two tones in quadrature, three pairs at two levels
* ----------------------------------------------------------------------------
echo "tia_pairs = 3"
echo "tia_start_s = $&tsettle"
echo "tia_itone_low_a = $&itone_low"
echo "tia_itone_high_a = $&itone_high"

foreach level low high
  foreach pair 1 2 3
    alterparam pair = $pair
    alterparam itone = itone_{$level}
    reset
    save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
    tran $&tstep $&tstop $&trecord $&tstep
    let if_diff = v(if_i_p) - v(if_i_n)
    wrdata tia_i_{$level}_{$pair}.dat if_diff
    let if_diff = v(if_q_p) - v(if_q_n)
    wrdata tia_q_{$level}_{$pair}.dat if_diff
    echo "tia_f1_hz_{$pair} = $&fa"
    echo "tia_f2_hz_{$pair} = $&fb"
  end
end
.endc
