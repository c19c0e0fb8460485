* ============================================================================
* ranges.inc  TIA operating point against its design ranges
* ============================================================================
* Run with the LO held, so no figure is taken around a latched TIA. The tail
* current is read from the schematic device, so this probe must change when
* the op-amp is simulated from its extracted layout.

.include range_limits.inc

.control
save v(xdut.vg_p) v(xdut.vg_n) v(if_p) v(if_n) @n.xdut.xamp.xmtail.nsg13_lv_pmos[ids]
op
let tail_current_ua = @n.xdut.xamp.xmtail.nsg13_lv_pmos[ids]*1e6
let input_cm_v      = (v(xdut.vg_p) + v(xdut.vg_n))/2
let output_cm_v     = (v(if_p) + v(if_n))/2
echo "tail_current_ua = $&tail_current_ua"
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
if (tail_current_ua < $tail_min_ua) | (tail_current_ua > $tail_max_ua)
  echo "range: op-amp tail current outside $tail_min_ua to $tail_max_ua uA"
  quit 1
end
if (input_cm_v < $in_cm_min) | (input_cm_v > $in_cm_max)
  echo "range: TIA input common mode outside $in_cm_min to $in_cm_max V"
  quit 1
end
if (output_cm_v < $out_cm_min) | (output_cm_v > $out_cm_max)
  echo "range: TIA output common mode outside $out_cm_min to $out_cm_max V"
  quit 1
end
.endc
