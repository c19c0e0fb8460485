* ============================================================================
* tia_pair.inc  IF response of both TIAs with the running quads' admittance
* ============================================================================
* The runner sets flo and the running admittance y_ii, y_iq, y_qi, y_qq (S).
* The mixer is included first, so that its devices draw the same mismatch
* as in the whole-mixer benches.

.param lo_run   = 0
.param lo_i     = 1
.param lo_q     = 0
.include ../iq_mixer.inc

.csparam lo_vdd={vdd}
.csparam lo_tlo={tlo}
.csparam lo_tedge={tedge}
.csparam lo_width={tlo/2-tedge}
.csparam lo_half={tlo/2}

* RF idle
vrfp    rf_p_src 0  0
vrfn    rf_n_src 0  0

* ----------------------------------------------------------------------------
* Running quads and Norton drive
* ----------------------------------------------------------------------------
* Each transconductance draws current from the pair it sits across, (p - n)/2,
* per volt across the pair that controls it, and loads no common mode.
gyii    xdut.vi_p xdut.vi_n  xdut.vi_p xdut.vi_n  {y_ii}
gyiq    xdut.vi_p xdut.vi_n  xdut.vq_p xdut.vq_n  {y_iq}
gyqi    xdut.vq_p xdut.vq_n  xdut.vi_p xdut.vi_n  {y_qi}
gyqq    xdut.vq_p xdut.vq_n  xdut.vq_p xdut.vq_n  {y_qq}

* (p - n)/2 of the current into each pair is the AC magnitude
idrvi   xdut.vi_n xdut.vi_p  dc 0 ac 0
idrvq   xdut.vq_n xdut.vq_p  dc 0 ac 0

.control
* ----------------------------------------------------------------------------
* LO held with every switch off
* ----------------------------------------------------------------------------
* lo_i_p and lo_i_n both low give 0 at every AND.
alter @vloip[pulse] = [ 0 0 $&lo_half $&lo_tedge $&lo_tedge $&lo_width $&lo_tlo ]

* ----------------------------------------------------------------------------
* Each pair driven in turn
* ----------------------------------------------------------------------------
foreach label 1 2 3
  if $label = 1
    set point = 10k
  end
  if $label = 2
    set point = 1meg
  end
  if $label = 3
    set point = 3meg
  end
  foreach drive 1 2
    if $drive = 1
      set name = i
      alter @idrvi[acmag] = 1
      alter @idrvq[acmag] = 0
    else
      set name = q
      alter @idrvi[acmag] = 0
      alter @idrvq[acmag] = 1
    end
    ac lin 1 $point $point
    let hz = real(frequency)
    let out_i = v(if_i_p) - v(if_i_n)
    let out_q = v(if_q_p) - v(if_q_n)
    let i_re = real(out_i)
    let i_im = imag(out_i)
    let q_re = real(out_q)
    let q_im = imag(out_q)
    echo "tia_pair_hz_{$label} = $&hz"
    echo "tia_pair_i{$name}_re_{$label} = $&i_re"
    echo "tia_pair_i{$name}_im_{$label} = $&i_im"
    echo "tia_pair_q{$name}_re_{$label} = $&q_re"
    echo "tia_pair_q{$name}_im_{$label} = $&q_im"
  end
end
.endc
