* ============================================================================
* range_limits.inc  design ranges of the TIA operating point
* ============================================================================
* A latched TIA (input pair cut off, outputs at a rail) falls outside these
* ranges. They are shell variables, so they outlive reset and every plot.
*
*   op-amp tail headroom       0.15 to 0.9 V (vdd less the tail node)
*   TIA input common mode      0.2 to 0.4 V
*   TIA output common mode     0.4 to 0.8 V

.control
set tail_min_v  = 0.15
set tail_max_v  = 0.9
set in_cm_min   = 0.2
set in_cm_max   = 0.4
set out_cm_min  = 0.4
set out_cm_max  = 0.8
.endc
