* ============================================================================
* iq_held.inc  held-LO IF response of both quadrature paths
* ============================================================================
* Needs iq_network.inc with its matrix set, and fratio from the deck.
*
* A held LO leaves every AC-coupled switch gate at its bias, under turn-on,
* so the quads are open and the TIAs are driven at their inputs, with the
* running RF side in place as its admittance. Each AC analysis drives one
* pair with a Norton current and prints the complex differential output of
* both paths, named drive_i_q_mid_re and so on (driven pair, output path,
* point: low 10 kHz, mid 1 MHz, high fratio).

.csparam held_fratio={fratio}

iheld_i  xdut.vi_n xdut.vi_p  dc 0 ac 0
iheld_q  xdut.vq_n xdut.vq_p  dc 0 ac 0

.control
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

foreach held_index 1 2
  if $held_index = 1
    set held_drive = i
    alter @iheld_i[acmag] = 1
    alter @iheld_q[acmag] = 0
  else
    set held_drive = q
    alter @iheld_i[acmag] = 0
    alter @iheld_q[acmag] = 1
  end
  ac dec 40 10k 10meg

  * whole sweep for the datasheet's gain curves
  let sweep_i_re = real(v(if_i_p) - v(if_i_n))
  let sweep_i_im = imag(v(if_i_p) - v(if_i_n))
  let sweep_q_re = real(v(if_q_p) - v(if_q_n))
  let sweep_q_im = imag(v(if_q_p) - v(if_q_n))
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  wrdata iq_held_{$held_drive}.dat sweep_i_re sweep_i_im sweep_q_re sweep_q_im

  * A failed meas keeps its old value, so each starts out of range.
  let held_at = vector(3)
  let held_at[0] = 10e3
  let held_at[1] = 1e6
  let held_at[2] = held_fratio
  let held_point = 0
  foreach held_name low mid high
    let held_frequency = held_at[held_point]
    foreach held_path i q
      let held_re = real(v(if_{$held_path}_p) - v(if_{$held_path}_n))
      let held_im = imag(v(if_{$held_path}_p) - v(if_{$held_path}_n))
      let held_value_re = 1e99
      let held_value_im = 1e99
      meas ac held_value_re find held_re at=$&held_frequency
      meas ac held_value_im find held_im at=$&held_frequency
      if (held_value_re > 1e98) | (held_value_im > 1e98)
        echo "FAIL: no response of path $held_path to the $held_drive drive at $&held_frequency Hz"
        quit 1
      end
      echo "drive_{$held_drive}_{$held_path}_{$held_name}_re = $&held_value_re"
      echo "drive_{$held_drive}_{$held_path}_{$held_name}_im = $&held_value_im"
    end
    let held_point = held_point + 1
  end
end

alter @iheld_q[acmag] = 0
echo "held_fratio_hz = $&held_fratio"
.endc
