julquad three-phase conversion bench
* ============================================================================
* conversion.sp  three-phase conversion gain of julquad
* ============================================================================

.param fratio = 3e6
.include three_phase.inc
.include quad_resistance.inc
.include if_ratio.inc

.end
