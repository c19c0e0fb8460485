* ============================================================================
* iq_ranges.inc  both TIAs' operating points against their design ranges
* ============================================================================
* Run with the LO held. Only nodes are probed, since an extracted op-amp
* renames its devices. With an input pair cut off its tail node rises to vdd.

.include range_limits.inc

.control
save v(xdut.vi_p) v(xdut.vi_n) v(xdut.vq_p) v(xdut.vq_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
save v(vdd) v(xdut.xifi.xamp.tail) v(xdut.xifq.xamp.tail)
op
let tail_headroom_i_v = v(vdd) - v(xdut.xifi.xamp.tail)
let tail_headroom_q_v = v(vdd) - v(xdut.xifq.xamp.tail)
let input_cm_i_v      = (v(xdut.vi_p) + v(xdut.vi_n))/2
let input_cm_q_v      = (v(xdut.vq_p) + v(xdut.vq_n))/2
let output_cm_i_v     = (v(if_i_p) + v(if_i_n))/2
let output_cm_q_v     = (v(if_q_p) + v(if_q_n))/2
echo "tail_headroom_i_v = $&tail_headroom_i_v"
echo "tail_headroom_q_v = $&tail_headroom_q_v"
echo "input_cm_i_v = $&input_cm_i_v"
echo "input_cm_q_v = $&input_cm_q_v"
echo "output_cm_i_v = $&output_cm_i_v"
echo "output_cm_q_v = $&output_cm_q_v"
if (tail_headroom_i_v < $tail_min_v) | (tail_headroom_i_v > $tail_max_v) | (tail_headroom_q_v < $tail_min_v) | (tail_headroom_q_v > $tail_max_v)
  echo "range: op-amp tail headroom outside $tail_min_v to $tail_max_v V"
  quit 1
end
if (input_cm_i_v < $in_cm_min) | (input_cm_i_v > $in_cm_max) | (input_cm_q_v < $in_cm_min) | (input_cm_q_v > $in_cm_max)
  echo "range: TIA input common mode outside $in_cm_min to $in_cm_max V"
  quit 1
end
if (output_cm_i_v < $out_cm_min) | (output_cm_i_v > $out_cm_max) | (output_cm_q_v < $out_cm_min) | (output_cm_q_v > $out_cm_max)
  echo "range: TIA output common mode outside $out_cm_min to $out_cm_max V"
  quit 1
end
.endc
