* ============================================================================
* ranges.inc  TIA operating point against its design ranges
* ============================================================================
* Run with the LO held, so no figure is taken around a latched TIA. Only
* nodes are probed, since an extracted op-amp renames its devices. With the
* input pair cut off the tail node rises to vdd.

.include range_limits.inc

.control
save v(xdut.vg_p) v(xdut.vg_n) v(if_p) v(if_n) v(vdd) v(xdut.xif.xamp.tail)
op
let tail_headroom_v = v(vdd) - v(xdut.xif.xamp.tail)
let input_cm_v      = (v(xdut.vg_p) + v(xdut.vg_n))/2
let output_cm_v     = (v(if_p) + v(if_n))/2
echo "tail_headroom_v = $&tail_headroom_v"
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
if (tail_headroom_v < $tail_min_v) | (tail_headroom_v > $tail_max_v)
  echo "range: op-amp tail headroom outside $tail_min_v to $tail_max_v V"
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
