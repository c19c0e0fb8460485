julquad CMFB common-mode transconductance
* ============================================================================
* cmfb_gain.sp  pull-up current change per volt of TIA input common mode
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsupply   vdd 0        {vdd}
vreference vref 0      0.3
vcommon   cm 0         0.3

* bias block mirror output, sinking from the ib pin
iref      ib 0         20u

* ----------------------------------------------------------------------------
* CMFB with both TIA inputs on the swept common mode
* ----------------------------------------------------------------------------
xdut      cm cm vref cmc ib vdd 0  cmfb

* op-amp second-stage pull-ups, drains held at the TIA output common mode
xpull_p   out_p cmc vdd vdd  sg13_lv_pmos w=135u l=0.5u ng=27 m=1 as=2.59e-11 ad=2.66e-11 ps=0.0001504 pd=0.0001506
xpull_n   out_n cmc vdd vdd  sg13_lv_pmos w=135u l=0.5u ng=27 m=1 as=2.59e-11 ad=2.66e-11 ps=0.0001504 pd=0.0001506
vout_p    out_p 0      0.6
vout_n    out_n 0      0.6

.control
set num_threads=1
save i(vout_p) i(vout_n) v(cmc)

dc vcommon 0.295 0.305 5m
if length(v(cmc)) <> 3
  echo "FAIL: the common-mode sweep did not finish"
  quit 1
end

let pullup = i(vout_p) + i(vout_n)
let pullup_ua = 1e6*pullup[1]
let cmc_v     = v(cmc)[1]
let cm_gm_ms  = 1e3*(pullup[0] - pullup[2])/10m
echo "pullup_ua = $&pullup_ua"
echo "cmc_v = $&cmc_v"
echo "cm_gm_ms = $&cm_gm_ms"
.endc

.end
