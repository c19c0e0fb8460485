* ============================================================================
* ranges.inc  TIA operating point against its design ranges
* ============================================================================
* Run with the LO held. A latched TIA (input pair cut off, outputs at a rail)
* falls outside these ranges, so no figure is taken around it.
*
*   op-amp tail current        220 to 880 uA (0.5 to 2 times 440 uA)
*   TIA input common mode      0.2 to 0.4 V
*   TIA output common mode     0.4 to 0.8 V
*
* The tail current is read from the schematic device, so this probe must
* change when the op-amp is simulated from its extracted layout.

.control
save v(xdut.vg_p) v(xdut.vg_n) v(if_p) v(if_n) @n.xdut.xamp.xmtail.nsg13_lv_pmos[ids]
op
let tail_current_ua = @n.xdut.xamp.xmtail.nsg13_lv_pmos[ids]*1e6
let input_cm_v      = (v(xdut.vg_p) + v(xdut.vg_n))/2
let output_cm_v     = (v(if_p) + v(if_n))/2
echo "tail_current_ua = $&tail_current_ua"
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
if (tail_current_ua < 220) | (tail_current_ua > 880)
  echo "range: op-amp tail current outside 220 to 880 uA"
  quit 1
end
if (input_cm_v < 0.2) | (input_cm_v > 0.4)
  echo "range: TIA input common mode outside 0.2 to 0.4 V"
  quit 1
end
if (output_cm_v < 0.4) | (output_cm_v > 0.8)
  echo "range: TIA output common mode outside 0.4 to 0.8 V"
  quit 1
end
.endc
