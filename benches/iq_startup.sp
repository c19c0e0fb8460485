julquad_iq start-up bench
* ============================================================================
* iq_startup.sp  start-up of both TIAs and the transconductor bias
* ============================================================================

* case settings, changed by alterparam between runs
.param ramp     = 1u
.param clamp    = 0
.param kick     = 0

.param trelease = 5u
.param tkick    = 10u
.param tcase    = 20u
.param tref     = {3*tcase}

.csparam trelease={trelease}
.csparam tkick={tkick}
.csparam tcase={tcase}
.csparam tref={tref}

.include ../spice/julquad_iq.spice

xdut   rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias vdd 0 julquad_iq

* supply and reference, both rising from zero
vdd    vdd 0 pwl(0 0 {ramp} {vdd})
ibias  vdd ibias pwl(0 0 {ramp} 20u)

* LO pins held, every switch gate at its bias
rloip  vdd lo_i_p 50
rloin  lo_i_n 0 50
rloqp  lo_q_p 0 50
rloqn  vdd lo_q_n 50

* RF port idle, 50 ohm a side
vrf    rf_src 0 0
rrfp   rf_src rf_p 50
rrfn   rf_src rf_n 50

* IF loads
rlip   if_i_p 0 10k
clip   if_i_p 0 2p
rlin   if_i_n 0 10k
clin   if_i_n 0 2p
rlqp   if_q_p 0 10k
clqp   if_q_p 0 2p
rlqn   if_q_n 0 10k
clqn   if_q_n 0 2p

* All four IF outputs are held at vdd until trelease when clamp is 1.
vhold  hold 0 pwl(0 {clamp} {trelease} {clamp} {trelease+10n} 0)
shold_ip vdd if_i_p hold 0 hold_switch
shold_in vdd if_i_n hold 0 hold_switch
shold_qp vdd if_q_p hold 0 hold_switch
shold_qn vdd if_q_n hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Common-mode kick, a 2 ns current pulse into all four virtual grounds. At
* 0.17 mA it lifts each TIA's common mode by about 100 mV.
ikick_ip 0 xdut.vi_p pulse(0 {kick} {tkick} 1n 1n 2n)
ikick_in 0 xdut.vi_n pulse(0 {kick} {tkick} 1n 1n 2n)
ikick_qp 0 xdut.vq_p pulse(0 {kick} {tkick} 1n 1n 2n)
ikick_qn 0 xdut.vq_n pulse(0 {kick} {tkick} 1n 1n 2n)

.include range_limits.inc

.control

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The transconductor operating point is the end of a 1 us ramp run three
* cases long. It is trusted only when no watched node has moved by more than
* 0.1 mV over the run's last third. No operating-point analysis is used,
* because one that fails falls back to a pseudo-transient without notice.
alterparam ramp = 1u
alterparam clamp = 0
alterparam kick = 0
reset
save v(xdut.vi_p) v(xdut.vq_p) v(xdut.xrf.gm_p) v(xdut.xrf.gm_n)
tran 10n $&tref 0 50n

let t_late    = 2*tref/3
let gm_p_late = -1
let gm_n_late = -1
let cm_i_late = -1
let cm_q_late = -1
let gm_p_op   = -1
let gm_n_op   = -1
let cm_i_op   = -1
let cm_q_op   = -1
meas tran gm_p_late find v(xdut.xrf.gm_p) at=$&t_late
meas tran gm_n_late find v(xdut.xrf.gm_n) at=$&t_late
meas tran cm_i_late find v(xdut.vi_p) at=$&t_late
meas tran cm_q_late find v(xdut.vq_p) at=$&t_late
meas tran gm_p_op   find v(xdut.xrf.gm_p) at=$&tref
meas tran gm_n_op   find v(xdut.xrf.gm_n) at=$&tref
meas tran cm_i_op   find v(xdut.vi_p) at=$&tref
meas tran cm_q_op   find v(xdut.vq_p) at=$&tref
let drift = max(abs(gm_p_op - gm_p_late), abs(gm_n_op - gm_n_late))
let drift = max(drift, abs(cm_i_op - cm_i_late))
let drift = max(drift, abs(cm_q_op - cm_q_late))
if (gm_p_op < 0) | (gm_n_op < 0) | (cm_i_op < 0) | (cm_q_op < 0) | (drift > 0.1m)
  echo "FAIL: the reference run has not settled, drift $&drift V"
  quit 1
end
echo "gm_op_v_p = $&gm_p_op"
echo "gm_op_v_n = $&gm_n_op"

* Values that outlive this run's plot are kept as variables.
set gm_p_op = "$&gm_p_op"
set gm_n_op = "$&gm_n_op"

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* 1 supply ramp of 10 ns, 2 supply ramp of 1 us, 3 outputs held at vdd
* until trelease, 4 common-mode kick at tkick. Each case is judged on both
* TIAs.
set cm_worst = 0
set gm_worst = 0
foreach case 1 2 3 4
  alterparam ramp = 1u
  alterparam clamp = 0
  alterparam kick = 0
  if $case = 1
    alterparam ramp = 10n
  end
  if $case = 3
    alterparam clamp = 1
  end
  if $case = 4
    alterparam kick = 0.17m
  end
  reset
  save v(xdut.vi_p) v(xdut.vi_n) v(xdut.vq_p) v(xdut.vq_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
  save v(xdut.xrf.gm_p) v(xdut.xrf.gm_n) v(xdut.vref) v(vdd)
  save v(xdut.xifi.xamp.tail) v(xdut.xifq.xamp.tail)
  tran 10n $&tcase 0 50n

  let vref_end = -1
  let gm_p_end = -1
  let gm_n_end = -1
  meas tran vref_end find v(xdut.vref)     at=$&tcase
  meas tran gm_p_end find v(xdut.xrf.gm_p) at=$&tcase
  meas tran gm_n_end find v(xdut.xrf.gm_n) at=$&tcase
  if (vref_end < 0) | (gm_p_end < 0) | (gm_n_end < 0)
    echo "FAIL: case $case left no end values"
    quit 1
  end
  let gm_case = 1000*max(abs(gm_p_end - $gm_p_op), abs(gm_n_end - $gm_n_op))

  set cm_case = 0
  foreach path i q
    let in_cm  = (v(xdut.v{$path}_p) + v(xdut.v{$path}_n))/2
    let out_cm = (v(if_{$path}_p) + v(if_{$path}_n))/2
    let tail_headroom = v(vdd) - v(xdut.xif{$path}.xamp.tail)
    let in_end   = -1
    let out_end  = -1
    let tail_end = -1
    meas tran in_end   find in_cm         at=$&tcase
    meas tran out_end  find out_cm        at=$&tcase
    meas tran tail_end find tail_headroom at=$&tcase
    if (in_end < 0) | (out_end < 0) | (tail_end < 0)
      echo "FAIL: case $case left no end values, path $path"
      quit 1
    end

    echo "tail_headroom_{$path}_v = $&tail_end"
    echo "input_cm_{$path}_v = $&in_end"
    echo "output_cm_{$path}_v = $&out_end"
    if (tail_end < $tail_min_v) | (tail_end > $tail_max_v)
      echo "FAIL: case $case ends with the op-amp tail headroom outside $tail_min_v to $tail_max_v V, path $path"
      quit 1
    end
    if (in_end < $in_cm_min) | (in_end > $in_cm_max)
      echo "FAIL: case $case ends with the TIA input common mode outside $in_cm_min to $in_cm_max V, path $path"
      quit 1
    end
    if (out_end < $out_cm_min) | (out_end > $out_cm_max)
      echo "FAIL: case $case ends with the TIA output common mode outside $out_cm_min to $out_cm_max V, path $path"
      quit 1
    end

    if $case = 3
      let out_held = -1
      let vdd_held = -1
      let t_held = trelease - 0.1u
      meas tran out_held find out_cm at=$&t_held
      meas tran vdd_held find v(vdd) at=$&t_held
      echo "held_output_{$path}_v = $&out_held"
      if out_held < vdd_held - 0.05
        echo "FAIL: the IF outputs were not held at vdd, path $path"
        quit 1
      end
    end
    if $case = 4
      let cm_before = -1
      let cm_peak   = -1
      let t_before = tkick - 0.1u
      let t_after  = tkick + 1u
      meas tran cm_before find in_cm at=$&t_before
      meas tran cm_peak max in_cm from=$&tkick to=$&t_after
      let kick_mv = 1000*(cm_peak - cm_before)
      echo "kick_{$path}_mv = $&kick_mv"
      if (cm_before < 0) | (kick_mv < 80)
        echo "FAIL: the common-mode kick reached only $&kick_mv mV, path $path"
        quit 1
      end
    end

    let path_error = 1000*abs(in_end - vref_end)
    let worst = max($cm_case, path_error)
    set cm_case = "$&worst"
  end

  echo "case $case: input cm error $cm_case mV, transconductor error $&gm_case mV"
  let worst = max($cm_worst, $cm_case)
  set cm_worst = "$&worst"
  let worst = max($gm_worst, gm_case)
  set gm_worst = "$&worst"
end

echo "cm_error_mv = $cm_worst"
echo "gm_error_mv = $gm_worst"
.endc

.end
