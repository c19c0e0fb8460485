* ============================================================================
* gain.inc  three-phase conversion with the held-LO IF ratio
* ============================================================================
* The runner sets fratio and rsc_ohm, the running quad's resistance from a
* replica run in a deck of its own, so no replica lengthens the transient.

.include ../three_phase.inc

.csparam rsc_ohm={rsc_ohm}
.control
alter rsc = $&rsc_ohm
echo "quad_resistance_ohm = $&rsc_ohm"
.endc

.include ../held_gates.inc
.include ../if_ratio.inc
