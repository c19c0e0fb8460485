* ============================================================================
* released_gates.inc  switch gates returned to vlo for a running LO
* ============================================================================

.control
alter @v.{$held_lo}.vhold_d[dc] = 0
alter @v.{$held_lo}.vhold_x[dc] = 0
.endc
