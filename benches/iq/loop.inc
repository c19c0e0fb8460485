* ============================================================================
* loop.inc  loop gain of both TIAs, differential and common mode
* ============================================================================
* The runner sets flo and the running admittance y_ii, y_qi, y_iq and y_qq
* (S), measured by replica.inc in a deck of its own.
*
* Each TIA's loops are broken at its op-amp outputs by the zero-volt test
* points of the top level, and the loop gain comes from a voltage and a
* current injection there, combined as T = (Tv Ti - 1)/(Tv + Ti + 2).

.param lo_run   = 0
.param lo_i     = 1
.param lo_q     = 0

.include ../iq_mixer.inc

* RF port idle
vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* The quads are open with the LO held, so the running RF side stands in as
* its admittance at the TIA inputs.
.include ../iq_network.inc

.csparam y_ii={y_ii}
.csparam y_qi={y_qi}
.csparam y_iq={y_iq}
.csparam y_qq={y_qq}

.control
alter @gyii[gain] = $&y_ii
alter @gyqi[gain] = $&y_qi
alter @gyiq[gain] = $&y_iq
alter @gyqq[gain] = $&y_qq
.endc

* current injection into the feedback side of each break
iinj_i_p 0 if_i_p dc 0 ac 0
iinj_i_n 0 if_i_n dc 0 ac 0
iinj_q_p 0 if_q_p dc 0 ac 0
iinj_q_n 0 if_q_n dc 0 ac 0

.include ../iq_ranges.inc

.control
save v(xdut.amp_i_p) v(xdut.amp_i_n) v(if_i_p) v(if_i_n) i(v.xdut.vloop_i_p) i(v.xdut.vloop_i_n)
save v(xdut.amp_q_p) v(xdut.amp_q_n) v(if_q_p) v(if_q_n) i(v.xdut.vloop_q_p) i(v.xdut.vloop_q_n)
set dm_worst = 999
set cm_worst = 999

foreach path i q
  * ----------------------------------------------------------------------------
  * Differential loop
  * ----------------------------------------------------------------------------
  alter @v.xdut.vloop_{$path}_p[acmag] = 1
  alter @v.xdut.vloop_{$path}_n[acmag] = 1
  alter @v.xdut.vloop_{$path}_n[acphase] = 180
  ac dec 40 10k 3g
  let tv_dm = -(v(xdut.amp_{$path}_p) - v(xdut.amp_{$path}_n))/(v(if_{$path}_p) - v(if_{$path}_n))
  set voltage_plot = $curplot

  alter @v.xdut.vloop_{$path}_p[acmag] = 0
  alter @v.xdut.vloop_{$path}_n[acmag] = 0
  alter @v.xdut.vloop_{$path}_n[acphase] = 0
  alter @iinj_{$path}_p[acmag] = 1
  alter @iinj_{$path}_n[acmag] = 1
  alter @iinj_{$path}_n[acphase] = 180
  ac dec 40 10k 3g
  let current_p = i(v.xdut.vloop_{$path}_p)
  let current_n = i(v.xdut.vloop_{$path}_n)
  let ti_dm = -(current_p - current_n)/(2 + current_p - current_n)
  let tv_dm = {$voltage_plot}.tv_dm
  let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
  let dm_db = db(t_dm)
  let dm_deg = 180/pi*cph(t_dm)

  * A failed meas keeps the preset, which fails the checks below.
  let dm_dc_db = -1
  let dm_start_deg = 999
  let dm_ugf = -1
  let dm_ugf_deg = 999
  meas ac dm_dc_db find dm_db at=10k
  meas ac dm_start_deg find dm_deg at=10k
  meas ac dm_ugf when dm_db=0 fall=1
  meas ac dm_ugf_deg find dm_deg at=$&dm_ugf
  if (dm_dc_db < 0) | (abs(dm_start_deg) > 45) | (dm_ugf < 0) | (dm_ugf_deg > 360)
    echo "FAIL: no negative-feedback differential loop with a unity-gain crossing, path $path"
    quit 1
  end
  let dm_after = 2*dm_ugf
  let dm_peak_db = 1
  meas ac dm_peak_db max dm_db from=$&dm_after to=3g
  if dm_peak_db >= 0
    echo "FAIL: differential loop gain returns above unity beyond its crossover, path $path"
    quit 1
  end
  let margin = 180 + dm_ugf_deg
  let unity_mhz = dm_ugf/1e6
  echo "loop_gain_{$path}_db = $&dm_dc_db"
  echo "phase_margin_{$path}_deg = $&margin"
  echo "unity_gain_{$path}_mhz = $&unity_mhz"
  let worst = min($dm_worst, margin)
  set dm_worst = "$&worst"

  * ----------------------------------------------------------------------------
  * Common-mode loop
  * ----------------------------------------------------------------------------
  alter @iinj_{$path}_p[acmag] = 0
  alter @iinj_{$path}_n[acmag] = 0
  alter @iinj_{$path}_n[acphase] = 0
  alter @v.xdut.vloop_{$path}_p[acmag] = 1
  alter @v.xdut.vloop_{$path}_n[acmag] = 1
  ac dec 40 10k 3g
  let tv_cm = -(v(xdut.amp_{$path}_p) + v(xdut.amp_{$path}_n))/(v(if_{$path}_p) + v(if_{$path}_n))
  set voltage_plot = $curplot

  alter @v.xdut.vloop_{$path}_p[acmag] = 0
  alter @v.xdut.vloop_{$path}_n[acmag] = 0
  alter @iinj_{$path}_p[acmag] = 1
  alter @iinj_{$path}_n[acmag] = 1
  ac dec 40 10k 3g
  let current_p = i(v.xdut.vloop_{$path}_p)
  let current_n = i(v.xdut.vloop_{$path}_n)
  let ti_cm = -(current_p + current_n)/(2 + current_p + current_n)
  let tv_cm = {$voltage_plot}.tv_cm
  let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
  let cm_db = db(t_cm)
  let cm_deg = 180/pi*cph(t_cm)

  let cm_dc_db = -1
  let cm_start_deg = 999
  let cm_ugf = -1
  let cm_ugf_deg = 999
  meas ac cm_dc_db find cm_db at=10k
  meas ac cm_start_deg find cm_deg at=10k
  meas ac cm_ugf when cm_db=0 fall=1
  meas ac cm_ugf_deg find cm_deg at=$&cm_ugf
  if (cm_dc_db < 0) | (abs(cm_start_deg) > 45) | (cm_ugf < 0) | (cm_ugf_deg > 360)
    echo "FAIL: no negative-feedback common-mode loop with a unity-gain crossing, path $path"
    quit 1
  end
  let cm_after = 2*cm_ugf
  let cm_peak_db = 1
  meas ac cm_peak_db max cm_db from=$&cm_after to=3g
  if cm_peak_db >= 0
    echo "FAIL: common-mode loop gain returns above unity beyond its crossover, path $path"
    quit 1
  end
  let margin = 180 + cm_ugf_deg
  let unity_mhz = cm_ugf/1e6
  echo "cm_loop_gain_{$path}_db = $&cm_dc_db"
  echo "cm_phase_margin_{$path}_deg = $&margin"
  echo "cm_unity_gain_{$path}_mhz = $&unity_mhz"
  let worst = min($cm_worst, margin)
  set cm_worst = "$&worst"

  alter @iinj_{$path}_p[acmag] = 0
  alter @iinj_{$path}_n[acmag] = 0
end

echo "phase_margin_deg = $dm_worst"
echo "cm_phase_margin_deg = $cm_worst"
.endc
