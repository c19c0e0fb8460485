* ============================================================================
* quad_resistance.inc  running quad's resistance across the TIA inputs
* ============================================================================
* A replica of the RF side runs its LO with its TIA inputs held 10 mV apart
* about 0.3 V. Its mean differential current over whole LO periods gives the
* resistance of the switched Cc-node capacitance and of the LO overlap, which
* the held-LO AC analyses then place across the Cc nodes as rsc. The replica
* LO stays held until its own transient, so the replica does not switch in
* the other analyses, though it still adds to their run time. The including
* deck has flo, tlo and tedge (mixer.inc) and an rsc across the Cc nodes.

.param dvq       = 10m
.param tq_settle = 10n
.param tq_stop   = {tq_settle + 24/flo}

.csparam dvq={dvq}
.csparam tq_settle={tq_settle}
.csparam tq_stop={tq_stop}
.csparam q_vdd={vdd}
.csparam q_tlo={tlo}
.csparam q_tedge={tedge}

* replica bias, its TIA and CMFB outputs tied off to the rails
xqbias   qibias qib_gm vdd 0 vdd qvref qvlo vdd 0  bias
iqbias   vdd qibias 20u

xqrf     qrf_p qrf_n qlo_p qlo_n qvg_p qvg_n qib_gm qvlo vdd 0  julquad_rf
rqrfp    qrf_p 0 50
rqrfn    qrf_n 0 50

vqlop    qlo_p_src 0 pulse({vdd} {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vqlon    qlo_n_src 0 pulse(0 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rqlop    qlo_p_src qlo_p 50
rqlon    qlo_n_src qlo_n 50

vqvgp    qvg_p 0 {0.3 + dvq/2}
vqvgn    qvg_n 0 {0.3 - dvq/2}

.control
let q_width = q_tlo/2 - q_tedge
alter @vqlop[pulse] = [ $&q_vdd 0 0 $&q_tedge $&q_tedge $&q_width $&q_tlo ]
alter @vqlon[pulse] = [ 0 $&q_vdd 0 $&q_tedge $&q_tedge $&q_width $&q_tlo ]
save i(vqvgp) i(vqvgn)
tran 2p $&tq_stop 0 4p
meas tran quad_current_p avg i(vqvgp) from=$&tq_settle to=$&tq_stop
meas tran quad_current_n avg i(vqvgn) from=$&tq_settle to=$&tq_stop
let quad_resistance_ohm = dvq/((quad_current_n - quad_current_p)/2)
echo "quad_resistance_ohm = $&quad_resistance_ohm"
alter rsc = $&quad_resistance_ohm
.endc
