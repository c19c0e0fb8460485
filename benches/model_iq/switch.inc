* ============================================================================
* switch.inc  conductance of one quad switch against its gate
* ============================================================================
* The sweep runs to 1.5 V, above vdd, because the AC-coupled 25% pulses
* peak near 1.4 V at the fast corners.

.param sw_vds  = 4m
.param sw_top  = 1.5

.csparam sw_vds={sw_vds}
.csparam sw_top={sw_top}

* Only the in_p to out_p switch is swept. Its partner on lo_p sits between
* two nodes at the same voltage, and the lo_n pair is held off.
vswdrain  sw_drain 0  {0.3 + sw_vds/2}
vswsource sw_source 0 {0.3 - sw_vds/2}
vswrest   sw_rest 0   0.3
vswgate   sw_gate 0   0
xswitch   sw_drain sw_rest sw_gate 0 sw_source sw_rest 0  quad

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(vswsource)
dc vswgate 0 $&sw_top 2m
let switch_conductance = i(vswsource)/sw_vds
wrdata switch_sweep.dat switch_conductance
echo "switch_top_v = $&sw_top"
.endc
