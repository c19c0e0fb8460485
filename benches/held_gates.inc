* ============================================================================
* held_gates.inc  held LO with the switch gates at the rails
* ============================================================================
* The switch gates are AC-coupled, so a held LO would leave both phases at
* vlo, where every switch conducts. Each gate return's test point is set to
* its buffer output less vlo, which puts the gates at the buffer outputs'
* rails, as a DC-coupled quad would see them. The including deck names the
* julquad_lo instance in the variable held_lo. The levels are kept in the
* variables held_level_d and held_level_x, so a deck can set them again
* after a reset.

.csparam held_gate_vdd={vdd}

.control
save v({$held_lo}.drive_d) v({$held_lo}.drive_x) v({$held_lo}.hold_d) v({$held_lo}.hold_x)
alter @v.{$held_lo}.vhold_d[dc] = 0
alter @v.{$held_lo}.vhold_x[dc] = 0
op
let hold_level_d = v({$held_lo}.drive_d) - v({$held_lo}.hold_d)
let hold_level_x = v({$held_lo}.drive_x) - v({$held_lo}.hold_x)
alter @v.{$held_lo}.vhold_d[dc] = $&hold_level_d
alter @v.{$held_lo}.vhold_x[dc] = $&hold_level_x
set held_level_d = "$&hold_level_d"
set held_level_x = "$&hold_level_x"

* The returns carry no DC current, so one pass must put the gates on the
* rails. A gate left between them would conduct in both phases.
op
let gate_error_d = abs(v({$held_lo}.hold_d) - v({$held_lo}.drive_d))
let gate_error_x = abs(v({$held_lo}.hold_x) - v({$held_lo}.drive_x))
let gate_split = abs(v({$held_lo}.drive_d) - v({$held_lo}.drive_x))
if (gate_error_d > 1m) | (gate_error_x > 1m) | (gate_split < 0.9*held_gate_vdd)
  echo "FAIL: held LO leaves the switch gates off the rails"
  quit 1
end
.endc
