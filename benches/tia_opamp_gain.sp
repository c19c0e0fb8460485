julquad TIA op-amp open-loop DC gain with its own load
* ============================================================================
* tia_opamp_gain.sp  differential DC gain of the op-amp inside the TIA
* ============================================================================
* The op-amp inputs reach the feedback network through 1 GH chokes, so the
* operating point is the closed TIA's own while an AC source drives the
* inputs alone through 1 F. At 100 Hz the chokes are open, and the gain is
* the DC gain with Rf, Cf, the input capacitor and the IF load in place.

.include ../build/xschem/bias.spice
.include ../build/xschem/cmfb.spice

* ----------------------------------------------------------------------------
* Supply and bias, as in the mixer
* ----------------------------------------------------------------------------
vsupply   vdd 0        {vdd}
ibias     vdd ibias    20u
xbias     ibias ib_gm ib_amp_p ib_amp_n ib_cmfb vref vlo vdd 0  bias

* ----------------------------------------------------------------------------
* Op-amp and common-mode feedback
* ----------------------------------------------------------------------------
xdut      in_p in_n out_p out_n cmc ib_amp_p ib_amp_n vdd 0  tia_opamp
xcmfb     vg_p vg_n vref cmc ib_cmfb vdd 0                  cmfb

* loop broken for AC only
lbreak_p  in_p vg_p    1g
lbreak_n  in_n vg_n    1g
cdrive_p  drive_p in_p 1
cdrive_n  drive_n in_n 1
vdrive_p  drive_p 0    dc 0 ac 0.5
vdrive_n  drive_n 0    dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* TIA feedback, input capacitor and IF load
* ----------------------------------------------------------------------------
xrf_p     vg_p out_n 0  rppd w=1u l=10.2u b=0 m=1
xrf_n     vg_n out_p 0  rppd w=1u l=10.2u b=0 m=1
xcf_p     vg_p out_n    cap_cmim w=57.6u l=57.6u m=1
xcf_n     vg_n out_p    cap_cmim w=57.6u l=57.6u m=1
xcin      vg_p vg_n     cap_cmim w=81.6u l=81.6u m=1
rload_p   out_p 0      10k
cload_p   out_p 0      2p
rload_n   out_n 0      10k
cload_n   out_n 0      2p

.control
set num_threads=1
save v(in_p) v(in_n) v(out_p) v(out_n) v(vg_p) v(vg_n)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let input_cm_v  = (v(vg_p) + v(vg_n))/2
let output_cm_v = (v(out_p) + v(out_n))/2
echo "input_cm_v = $&input_cm_v"
echo "output_cm_v = $&output_cm_v"
if (input_cm_v < 0.2) | (input_cm_v > 0.4) | (output_cm_v < 0.4) | (output_cm_v > 0.9)
  echo "FAIL: TIA operating point outside its design range"
  quit 1
end

* ----------------------------------------------------------------------------
* Gain
* ----------------------------------------------------------------------------
ac lin 1 100 100
let gain = (v(out_p) - v(out_n))/(v(in_p) - v(in_n))
let dc_gain_db = db(gain)
let dc_phase_deg = 180/pi*cph(gain)
if abs(dc_phase_deg) > 30
  echo "FAIL: out_p does not follow in_p at 100 Hz"
  quit 1
end
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
