julquad start-up bench
* ============================================================================
* startup.sp  start-up and recovery of the TIA and transconductor bias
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

.include ../spice/julquad.spice

xdut   rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 julquad

* supply and reference, both rising from zero
vdd    vdd 0 pwl(0 0 {ramp} {vdd})
ibias  vdd ibias pwl(0 0 {ramp} 20u)

* LO held, lo_p high
rlop   vdd lo_p 50
rlon   lo_n 0 50

* RF port idle, 50 ohm a side
vrf    rf_src 0 0
rrfp   rf_src rf_p 50
rrfn   rf_src rf_n 50

* IF load
rlp    if_p 0 10k
clp    if_p 0 2p
rln    if_n 0 10k
cln    if_n 0 2p

* Both IF outputs are held at vdd until trelease when clamp is 1.
vhold  hold 0 pwl(0 {clamp} {trelease} {clamp} {trelease+10n} 0)
shold_p vdd if_p hold 0 hold_switch
shold_n vdd if_n hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Common-mode kick, a 2 ns current pulse into both virtual grounds. At
* 0.17 mA it lifts their common mode by about 100 mV.
ikick_p 0 xdut.vg_p pulse(0 {kick} {tkick} 1n 1n 2n)
ikick_n 0 xdut.vg_n pulse(0 {kick} {tkick} 1n 1n 2n)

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
save v(xdut.vg_p) v(xdut.vg_n) v(if_p) v(if_n) v(xdut.xrf.gm_p) v(xdut.xrf.gm_n) v(xdut.vref)
save v(xdut.xrf.xlo.drive_d) v(xdut.xrf.xlo.drive_x) v(xdut.vlo)
tran 10n $&tref 0 50n

let t_late    = 2*tref/3
let gm_p_late = -1
let gm_n_late = -1
let cm_late   = -1
let gm_p_op   = -1
let gm_n_op   = -1
let cm_op     = -1
meas tran gm_p_late find v(xdut.xrf.gm_p) at=$&t_late
meas tran gm_n_late find v(xdut.xrf.gm_n) at=$&t_late
meas tran cm_late   find v(xdut.vg_p) at=$&t_late
meas tran gm_p_op   find v(xdut.xrf.gm_p) at=$&tref
meas tran gm_n_op   find v(xdut.xrf.gm_n) at=$&tref
meas tran cm_op     find v(xdut.vg_p) at=$&tref
let drift = max(abs(gm_p_op - gm_p_late), abs(gm_n_op - gm_n_late))
let drift = max(drift, abs(cm_op - cm_late))
if (gm_p_op < 0) | (gm_n_op < 0) | (cm_op < 0) | (drift > 0.1m)
  echo "FAIL: the reference run has not settled, drift $&drift V"
  quit 1
end
echo "gm_op_v_p = $&gm_p_op"
echo "gm_op_v_n = $&gm_n_op"

* Held LO at the switch gates. The reference run leaves the gate returns at
* vlo, which the transconductor and the common mode do not see through the
* coupling capacitors. From its end each return's test point is set to its
* buffer output less vlo, so that in every case the on phase's gates end at
* vdd and the off phase's at vss. During the ramps the gates follow vlo,
* offset by those levels.
let drive_d_op = -1
let drive_x_op = -1
let vlo_op = -1
meas tran drive_d_op find v(xdut.xrf.xlo.drive_d) at=$&tref
meas tran drive_x_op find v(xdut.xrf.xlo.drive_x) at=$&tref
meas tran vlo_op find v(xdut.vlo) at=$&tref
if (drive_d_op < 0) | (drive_x_op < 0) | (vlo_op <= 0)
  echo "FAIL: the reference run left no gate drive levels"
  quit 1
end
let level = drive_d_op - vlo_op
set held_level_d = "$&level"
let level = drive_x_op - vlo_op
set held_level_x = "$&level"

* Values that outlive this run's plot are kept as variables.
set gm_p_op = "$&gm_p_op"
set gm_n_op = "$&gm_n_op"

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* 1 supply ramp of 10 ns, 2 supply ramp of 1 us, 3 outputs held at vdd
* until trelease, 4 common-mode kick at tkick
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
  alter @v.xdut.xrf.xlo.vhold_d[dc] = $held_level_d
  alter @v.xdut.xrf.xlo.vhold_x[dc] = $held_level_x
  save v(xdut.vg_p) v(xdut.vg_n) v(if_p) v(if_n) v(xdut.xrf.gm_p) v(xdut.xrf.gm_n) v(xdut.vref) v(vdd)
  save v(xdut.xif.xamp.tail) v(xdut.xrf.lo_d) v(xdut.xrf.lo_x) v(xdut.xrf.xlo.drive_d) v(xdut.xrf.xlo.drive_x)
  tran 10n $&tcase 0 50n

  let in_cm  = (v(xdut.vg_p) + v(xdut.vg_n))/2
  let out_cm = (v(if_p) + v(if_n))/2
  let tail_headroom = v(vdd) - v(xdut.xif.xamp.tail)
  let in_end   = -1
  let out_end  = -1
  let tail_end = -1
  let vref_end = -1
  let gm_p_end = -1
  let gm_n_end = -1
  meas tran in_end   find in_cm            at=$&tcase
  meas tran out_end  find out_cm           at=$&tcase
  meas tran tail_end find tail_headroom    at=$&tcase
  meas tran vref_end find v(xdut.vref)     at=$&tcase
  meas tran gm_p_end find v(xdut.xrf.gm_p) at=$&tcase
  meas tran gm_n_end find v(xdut.xrf.gm_n) at=$&tcase
  let gate_error_d = -1
  let gate_error_x = -1
  let gate_offset_d = abs(v(xdut.xrf.lo_d) - v(xdut.xrf.xlo.drive_d))
  let gate_offset_x = abs(v(xdut.xrf.lo_x) - v(xdut.xrf.xlo.drive_x))
  meas tran gate_error_d find gate_offset_d at=$&tcase
  meas tran gate_error_x find gate_offset_x at=$&tcase
  if (gate_error_d < 0) | (gate_error_x < 0) | (gate_error_d > 1m) | (gate_error_x > 1m)
    echo "FAIL: case $case ends with the switch gates off the rails"
    quit 1
  end
  if (in_end < 0) | (out_end < 0) | (tail_end < 0) | (vref_end < 0) | (gm_p_end < 0) | (gm_n_end < 0)
    echo "FAIL: case $case left no end values"
    quit 1
  end

  echo "tail_headroom_v = $&tail_end"
  echo "input_cm_v = $&in_end"
  echo "output_cm_v = $&out_end"
  if (tail_end < $tail_min_v) | (tail_end > $tail_max_v)
    echo "FAIL: case $case ends with the op-amp tail headroom outside $tail_min_v to $tail_max_v V"
    quit 1
  end
  if (in_end < $in_cm_min) | (in_end > $in_cm_max)
    echo "FAIL: case $case ends with the TIA input common mode outside $in_cm_min to $in_cm_max V"
    quit 1
  end
  if (out_end < $out_cm_min) | (out_end > $out_cm_max)
    echo "FAIL: case $case ends with the TIA output common mode outside $out_cm_min to $out_cm_max V"
    quit 1
  end

  if $case = 3
    let out_held = -1
    let vdd_held = -1
    let t_held = trelease - 0.1u
    meas tran out_held find out_cm at=$&t_held
    meas tran vdd_held find v(vdd) at=$&t_held
    echo "held_output_v = $&out_held"
    if out_held < vdd_held - 0.05
      echo "FAIL: the IF outputs were not held at vdd"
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
    echo "kick_mv = $&kick_mv"
    if (cm_before < 0) | (kick_mv < 80)
      echo "FAIL: the common-mode kick reached only $&kick_mv mV"
      quit 1
    end
  end

  let cm_case = 1000*abs(in_end - vref_end)
  let gm_case = 1000*max(abs(gm_p_end - $gm_p_op), abs(gm_n_end - $gm_n_op))
  echo "case $case: input cm error $&cm_case mV, transconductor error $&gm_case mV"
  let worst = max($cm_worst, cm_case)
  set cm_worst = "$&worst"
  let worst = max($gm_worst, gm_case)
  set gm_worst = "$&worst"
end

echo "cm_error_mv = $cm_worst"
echo "gm_error_mv = $gm_worst"
.endc

.end
