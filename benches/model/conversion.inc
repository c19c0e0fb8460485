* ============================================================================
* conversion.inc  three-phase conversion of the model's comparison
* ============================================================================
* The runner sets fratio and rsc_ohm, the running quad's resistance from the
* switching deck. The benches' quad replica is left out, since it would
* only measure that resistance again and lengthens the transient by half.

.include ../three_phase.inc

.csparam rsc_ohm={rsc_ohm}
.control
alter rsc = $&rsc_ohm
echo "quad_resistance_ohm = $&rsc_ohm"
.endc

.include ../if_ratio.inc
