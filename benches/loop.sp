julquad loop-gain bench
* ============================================================================
* loop.sp  loop gain of the TIA differential and common-mode loops
* ============================================================================
* Both loops are broken at the op-amp outputs by the zero-volt sources
* vloop_p and vloop_n of the top level, which sit between the op-amp and the
* IF nets, so the operating point is the closed loop's own. The loop gain
* comes from a voltage and a current injection at that break, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for any loading on either side.

.param flo      = 2.4e9
.param lo_run   = 0
.param lo_phase = 1

.include mixer.inc

* RF port idle
vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

* current injection into the feedback side of the break
iinj_p 0 if_p dc 0 ac 0
iinj_n 0 if_n dc 0 ac 0

.include held_gates.inc
.include ranges.inc

.control
save v(xdut.amp_p) v(xdut.amp_n) v(if_p) v(if_n) i(v.xdut.vloop_p) i(v.xdut.vloop_n)

* ----------------------------------------------------------------------------
* Differential loop
* ----------------------------------------------------------------------------
alter @v.xdut.vloop_p[acmag] = 1
alter @v.xdut.vloop_n[acmag] = 1
alter @v.xdut.vloop_n[acphase] = 180
ac dec 40 10k 3g
let tv_dm = -(v(xdut.amp_p) - v(xdut.amp_n))/(v(if_p) - v(if_n))
set voltage_plot = $curplot

alter @v.xdut.vloop_p[acmag] = 0
alter @v.xdut.vloop_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
alter @iinj_n[acphase] = 180
ac dec 40 10k 3g
let current_p = i(v.xdut.vloop_p)
let current_n = i(v.xdut.vloop_n)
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
  echo "FAIL: no negative-feedback differential loop with a unity-gain crossing"
  quit 1
end
let dm_after = 2*dm_ugf
let dm_peak_db = 1
meas ac dm_peak_db max dm_db from=$&dm_after to=3g
if dm_peak_db >= 0
  echo "FAIL: differential loop gain returns above unity beyond its crossover"
  quit 1
end
let phase_margin_deg = 180 + dm_ugf_deg
let unity_gain_mhz = dm_ugf/1e6
echo "loop_gain_db = $&dm_dc_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @iinj_n[acphase] = 0
alter @v.xdut.vloop_p[acmag] = 1
alter @v.xdut.vloop_n[acmag] = 1
alter @v.xdut.vloop_n[acphase] = 0
ac dec 40 10k 3g
let tv_cm = -(v(xdut.amp_p) + v(xdut.amp_n))/(v(if_p) + v(if_n))
set voltage_plot = $curplot

alter @v.xdut.vloop_p[acmag] = 0
alter @v.xdut.vloop_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 40 10k 3g
let current_p = i(v.xdut.vloop_p)
let current_n = i(v.xdut.vloop_n)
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
  echo "FAIL: no negative-feedback common-mode loop with a unity-gain crossing"
  quit 1
end
let cm_after = 2*cm_ugf
let cm_peak_db = 1
meas ac cm_peak_db max cm_db from=$&cm_after to=3g
if cm_peak_db >= 0
  echo "FAIL: common-mode loop gain returns above unity beyond its crossover"
  quit 1
end
let cm_phase_margin_deg = 180 + cm_ugf_deg
let cm_unity_gain_mhz = cm_ugf/1e6
echo "cm_loop_gain_db = $&cm_dc_db"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_unity_gain_mhz = $&cm_unity_gain_mhz"
.endc

.end
