gm_block testbench
* ============================================================================
* gm_block.sp  bias and transconductor block testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply   vdd 0            dc {vdd} pwl 0 0 10n {vdd}
vgm_meter vdd vdd_gm       0
vbias_meter vdd vdd_bias   0

ibias     vdd_bias ibias   20u
xbias     ibias ib_gm ib_amp_p ib_amp_n ib_cmfb vref vlo vdd_bias 0  bias

* stand-ins for the op-amp and CMFB reference diodes on the other outputs
xload_ap  ib_amp_p ib_amp_p vdd vdd  sg13_lv_pmos w=8u l=1u ng=1 m=1
+         as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xload_cm  ib_cmfb ib_cmfb vdd vdd    sg13_lv_pmos w=8u l=1u ng=1 m=1
+         as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xload_an  ib_amp_n ib_amp_n 0 0      sg13_lv_nmos w=4u l=1u ng=1 m=1
+         as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6

* ----------------------------------------------------------------------------
* RF source, 100 ohm differential, no DC
* ----------------------------------------------------------------------------
vsource_p source_p 0       dc 0 ac 0.5 0
vsource_n source_n 0       dc 0 ac 0.5 180
rsource_p source_p rf_p    50
rsource_n source_n rf_n    50

* ----------------------------------------------------------------------------
* Transconductor and its load
* ----------------------------------------------------------------------------
xgm       rf_p rf_n out_p out_n ib_gm vdd_gm 0  transconductor

* Each output drives its 3 pF coupling capacitor into 50 ohm held at 0.3 V,
* which stands in for the held quad's on-resistance into the TIA's virtual
* ground.
xcc_p     out_p cc_p       cap_cmim w=44.7u l=44.7u m=1
xcc_n     out_n cc_n       cap_cmim w=44.7u l=44.7u m=1
rquad_p   cc_p ground_p    50
rquad_n   cc_n ground_n    50
vground_p ground_p 0       0.3
vground_n ground_n 0       0.3

* ----------------------------------------------------------------------------
* Bias compliance copy
* ----------------------------------------------------------------------------
* A second bias cell with every output held by a source, swept below.
icheck    vdd check_ibias  20u
xcheck    check_ibias check_gm check_amp_p check_amp_n check_cmfb check_vref check_vlo vdd 0  bias
vcheck_gm    check_gm 0    0.5
vcheck_amp_n check_amp_n 0 0.5
vcheck_amp_p check_amp_p 0 0.6
vcheck_cmfb  check_cmfb 0  0.6

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start-up transient, idle
* ----------------------------------------------------------------------------
save vdd out_p out_n vref rf_p rf_n vgm_meter#branch vbias_meter#branch
+    vground_p#branch vground_n#branch vcheck_gm#branch vcheck_amp_n#branch
+    vcheck_amp_p#branch vcheck_cmfb#branch
+    @n.xgm.xm2.nsg13_lv_pmos[ids] @n.xgm.xm4.nsg13_lv_pmos[ids]
tran 1n 1u

* A failed meas keeps the preset, which fails the checks below.
let idle_a_p        = 0
let idle_a_n        = 0
let gm_supply_a     = 0
let bias_supply_a   = 0
let level_v_p       = 0
let level_v_n       = 0
meas tran idle_a_p      avg @n.xgm.xm2.nsg13_lv_pmos[ids] from=0.8u to=1u
meas tran idle_a_n      avg @n.xgm.xm4.nsg13_lv_pmos[ids] from=0.8u to=1u
meas tran gm_supply_a   avg vgm_meter#branch              from=0.8u to=1u
meas tran bias_supply_a avg vbias_meter#branch            from=0.8u to=1u
meas tran level_v_p     avg v(out_p)                      from=0.8u to=1u
meas tran level_v_n     avg v(out_n)                      from=0.8u to=1u
let current_ma_p = 1000*idle_a_p
let current_ma_n = 1000*idle_a_n
let supply_ma    = 1000*gm_supply_a
let bias_ma      = 1000*bias_supply_a
echo "current_ma_p = $&current_ma_p"
echo "current_ma_n = $&current_ma_n"
echo "out_dc_v_p = $&level_v_p"
echo "out_dc_v_n = $&level_v_n"
echo "supply_ma = $&supply_ma"
echo "bias_ma = $&bias_ma"
set level_p = $&level_v_p
set level_n = $&level_v_n

if (current_ma_p < 0.6) | (current_ma_p > 1.6) | (current_ma_n < 0.6) | (current_ma_n > 1.6)
  echo "FAIL: inverter current outside 0.6 to 1.6 mA"
  quit 1
end

* The two PMOS currents must add up to the cell's own supply current.
if abs(current_ma_p + current_ma_n - supply_ma) > 0.01*supply_ma
  echo "FAIL: inverter currents do not add up to the transconductor supply"
  quit 1
end

* ----------------------------------------------------------------------------
* Operating point, checked against the transient
* ----------------------------------------------------------------------------
op
let vref_v   = v(vref)
let margin_p = @n.xgm.xm1.nsg13_lv_nmos[vds] - @n.xgm.xm1.nsg13_lv_nmos[vdss]
let margin_n = @n.xgm.xm3.nsg13_lv_nmos[vds] - @n.xgm.xm3.nsg13_lv_nmos[vdss]
let gm_intrinsic_p = 1000*(@n.xgm.xm1.nsg13_lv_nmos[gm] + @n.xgm.xm2.nsg13_lv_pmos[gm])
let gm_intrinsic_n = 1000*(@n.xgm.xm3.nsg13_lv_nmos[gm] + @n.xgm.xm4.nsg13_lv_pmos[gm])
echo "vref_v = $&vref_v"
echo "nmos_margin_v_p = $&margin_p"
echo "nmos_margin_v_n = $&margin_n"
echo "gm_intrinsic_ms_p = $&gm_intrinsic_p"
echo "gm_intrinsic_ms_n = $&gm_intrinsic_n"
let top = v(vdd) - 0.25
set source_top = $&top
let top = v(vdd)
set sink_top = $&top

if (abs(v(out_p) - $level_p) > 5m) | (abs(v(out_n) - $level_n) > 5m)
  echo "FAIL: operating point differs from the settled transient"
  quit 1
end

* ----------------------------------------------------------------------------
* Transconductance at 2.4 GHz
* ----------------------------------------------------------------------------
* The current through Cc per volt of differential pin voltage is doubled to
* refer it to one side. The source is 1 V differential.
ac lin 1 2.4G 2.4G
let pin_diff  = mag(v(rf_p) - v(rf_n))
let gm_ms_p   = 2000*mag(i(vground_p))/pin_diff
let gm_ms_n   = 2000*mag(i(vground_n))/pin_diff
let pin_ratio = pin_diff
echo "gm_ms_p = $&gm_ms_p"
echo "gm_ms_n = $&gm_ms_n"
echo "pin_ratio = $&pin_ratio"

* ----------------------------------------------------------------------------
* Bias output compliance
* ----------------------------------------------------------------------------
dc vcheck_gm 0.2 $source_top 0.01
let error = 100*vecmax(abs(i(vcheck_gm)/20u - 1))
echo "bias_error_pct_gm = $&error"
set worst = $&error

dc vcheck_amp_n 0.2 $source_top 0.01
let error = 100*vecmax(abs(i(vcheck_amp_n)/20u - 1))
echo "bias_error_pct_amp_n = $&error"
if error > $worst
  set worst = $&error
end

dc vcheck_amp_p 0.3 $sink_top 0.01
let error = 100*vecmax(abs(i(vcheck_amp_p)/20u + 1))
echo "bias_error_pct_amp_p = $&error"
if error > $worst
  set worst = $&error
end

dc vcheck_cmfb 0.3 $sink_top 0.01
let error = 100*vecmax(abs(i(vcheck_cmfb)/20u + 1))
echo "bias_error_pct_cmfb = $&error"
if error > $worst
  set worst = $&error
end

echo "bias_error_pct = $worst"
.endc
.end
