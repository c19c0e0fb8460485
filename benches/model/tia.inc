* ============================================================================
* tia.inc  IM3 and noise of the TIA alone at IF
* ============================================================================
* The runner sets rsc_ohm (the running quad's resistance), itone_low and
* itone_high (current amplitude of i_d per tone).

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
* The record starts 10 ns early, so the window's first edge lies inside it.
.param trecord  = {tsettle - 10n}

.csparam fa={fa}
.csparam fb={fb}
.csparam itone_low={itone_low}
.csparam itone_high={itone_high}
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam trecord={trecord}

* no node listing at each transient
.option noinit

* ----------------------------------------------------------------------------
* Supply, bias and TIA
* ----------------------------------------------------------------------------
vdd      vdd 0       {vdd}
ibias    vdd ibias   20u
xbias    ibias ib_gm ib_amp_p ib_amp_n ib_cmfb vref vlo vdd 0  bias
xif      vg_p vg_n if_p if_n if_p if_n ib_amp_p ib_amp_n ib_cmfb vref vdd 0  julquad_if

* Stands for the kT/C noise of the switched Cc nodes, so it stays noisy
rsc      vg_p vg_n   {rsc_ohm}

* The load is the next stage, whose noise is its own.
rlp      if_p 0      10k noisy=0
clp      if_p 0      2p
rln      if_n 0      10k noisy=0
cln      if_n 0      2p

* Norton drive, i_d = I
isig     vg_n vg_p   dc 0 ac 1
itonea   vg_n vg_p   dc 0 sin(0 {itone} {fa})
itoneb   vg_n vg_p   dc 0 sin(0 {itone} {fb})

* ----------------------------------------------------------------------------
* Poly resistor of the Rf geometry, and the temperature it sees
* ----------------------------------------------------------------------------
xrchk    rchk 0 0    rppd w=1u l=10.2u b=0 m=1
ichk     0 rchk      dc 0 ac 1
btemp    tcelsius 0  v = temper
rtemp    tcelsius 0  1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Operating point and temperature
* ----------------------------------------------------------------------------
op
let input_cm  = (v(vg_p) + v(vg_n))/2
let output_cm = (v(if_p) + v(if_n))/2
let celsius   = v(tcelsius)
echo "tia_input_cm_v = $&input_cm"
echo "tia_output_cm_v = $&output_cm"
echo "tia_temperature_c = $&celsius"

* ----------------------------------------------------------------------------
* Output noise
* ----------------------------------------------------------------------------
noise v(if_p, if_n) isig dec 20 100k 10meg
setplot previous
wrdata tia_noise.dat onoise_spectrum

* ----------------------------------------------------------------------------
* Rppd resistance and noise at 1 MHz
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let resistance = mag(v(rchk))
echo "tia_resistor_ohm = $&resistance"
* Three points, since a one-point noise analysis makes no integrated plot
* and setplot previous would then land on the AC plot.
noise v(rchk) ichk lin 3 0.5meg 1.5meg
setplot previous
let density = onoise_spectrum[1]^2
echo "tia_resistor_density = $&density"

* ----------------------------------------------------------------------------
* Two tones, three pairs at two levels
* ----------------------------------------------------------------------------
echo "tia_pairs = 3"
echo "tia_start_s = $&tsettle"
echo "tia_itone_low_a = $&itone_low"
echo "tia_itone_high_a = $&itone_high"

save v(if_p) v(if_n)
foreach level low high
  foreach pair 1 2 3
    alterparam pair = $pair
    alterparam itone = itone_{$level}
    reset
    tran $&tstep $&tstop $&trecord $&tstep
    let if_diff = v(if_p) - v(if_n)
    wrdata tia_{$level}_{$pair}.dat if_diff
    echo "tia_f1_hz_{$pair} = $&fa"
    echo "tia_f2_hz_{$pair} = $&fb"
  end
end
.endc
