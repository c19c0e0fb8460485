julquad quad switch on-resistance
* ============================================================================
* quad_ron.sp  on-resistance of one quad switch
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsupply   vdd 0        {vdd}
vground   vss 0        0

* The LO buffer drives the gate rail to rail, and the CMFB holds the TIA
* virtual ground at 0.3 V.
vgate     vdd gate     0
vdrain    drain 0      0.3
vsource   source 0     0.3
vrest     rest 0       0.3

* ----------------------------------------------------------------------------
* Quad, in_p to out_p switch on, the rest off or idle
* ----------------------------------------------------------------------------
xdut      drain rest gate vss source rest vss  quad

.control
set num_threads=1
save i(vsource)

* 4 mV across the switch, centred on the common mode
dc vdrain 0.298 0.302 4m
let ron_ohm = 4m/(i(vsource)[1]-i(vsource)[0])
echo "ron_ohm = $&ron_ohm"
.endc

.end
