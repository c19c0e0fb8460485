* ============================================================================
* iq_admittance.inc  running admittance of the quadrature RF side
* ============================================================================
* Needs iq_mixer.inc (flo, tlo, tedge) and iq_network.inc, whose matrix it sets.
*
* A replica of julquad_iq_rf runs its LO with its TIA inputs held about
* 0.3 V. The mean differential current of both pairs over whole LO periods
* is read three times: with no drive, with the I pair held 10 mV apart and
* with the Q pair held 10 mV apart. The run with no drive gives the offset
* current, which comes off the other two. Each entry is the current that the
* replica draws from the first-named pair, (p - n)/2, per volt across the
* second-named pair, so a positive own entry behaves as a conductance. The
* replica LO is held outside its own transients, so it does not switch in
* the other analyses, though it still adds to their run time.

.param replica_dv     = 10m
.param replica_settle = 20n
.param replica_stop   = {replica_settle + 48/flo}

.csparam replica_dv={replica_dv}
.csparam replica_settle={replica_settle}
.csparam replica_stop={replica_stop}
.csparam replica_vdd={vdd}
.csparam replica_tlo={tlo}
.csparam replica_tedge={tedge}
.csparam replica_width={tlo/2-tedge}
.csparam replica_half={tlo/2}
.csparam replica_quarter={tlo/4}
.csparam replica_high={0.3 + replica_dv/2}
.csparam replica_low={0.3 - replica_dv/2}

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* bias, its TIA legs tied off to the rails
xrbias   ribias rib_gm vdd 0 vdd vdd 0 vdd rvref rvlo vdd 0  bias_iq
irbias   vdd ribias 20u

xrrf     rrf_p rrf_n rlo_i_p rlo_i_n rlo_q_p rlo_q_n rvi_p rvi_n rvq_p rvq_n rib_gm rvlo vdd 0  julquad_iq_rf
rrrfp    rrf_p 0 50
rrrfn    rrf_n 0 50

* LO, held until the replica's own transients
vrloip   rlo_i_p_src 0 pulse({vdd} {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vrloin   rlo_i_n_src 0 pulse(0 0 {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vrloqp   rlo_q_p_src 0 pulse(0 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vrloqn   rlo_q_n_src 0 pulse({vdd} {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rrloip   rlo_i_p_src rlo_i_p 50
rrloin   rlo_i_n_src rlo_i_n 50
rrloqp   rlo_q_p_src rlo_q_p 50
rrloqn   rlo_q_n_src rlo_q_n 50

* held TIA inputs, each through 1 ohm, since the LO edges stopped a transient
* on a source tied straight to a switch
vrip     rvi_p_src 0 0.3
vrin     rvi_n_src 0 0.3
vrqp     rvq_p_src 0 0.3
vrqn     rvq_n_src 0 0.3
rrip     rvi_p_src rvi_p 1
rrin     rvi_n_src rvi_n 1
rrqp     rvq_p_src rvq_p 1
rrqn     rvq_n_src rvq_n 1

.control
* ----------------------------------------------------------------------------
* LO running, Q lagging I by a quarter period
* ----------------------------------------------------------------------------
alter @vrloip[pulse] = [ $&replica_vdd 0 $&replica_half $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloin[pulse] = [ 0 $&replica_vdd $&replica_half $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloqp[pulse] = [ 0 $&replica_vdd $&replica_quarter $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloqn[pulse] = [ $&replica_vdd 0 $&replica_quarter $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
save i(vrip) i(vrin) i(vrqp) i(vrqn)

* ----------------------------------------------------------------------------
* No drive, I pair driven, Q pair driven
* ----------------------------------------------------------------------------
* The offset is kept in variables, since each transient makes a new plot.
foreach replica_run 0 1 2
  if $replica_run = 1
    alter @vrip[dc] = $&replica_high
    alter @vrin[dc] = $&replica_low
  else
    alter @vrip[dc] = 0.3
    alter @vrin[dc] = 0.3
  end
  if $replica_run = 2
    alter @vrqp[dc] = $&replica_high
    alter @vrqn[dc] = $&replica_low
  else
    alter @vrqp[dc] = 0.3
    alter @vrqn[dc] = 0.3
  end
  tran 2p $&replica_stop 0 4p

  * Each mean starts far out of range, because a failed meas keeps the old
  * value and the run must stop instead.
  let replica_ip = 1e99
  let replica_in = 1e99
  let replica_qp = 1e99
  let replica_qn = 1e99
  meas tran replica_ip avg i(vrip) from=$&replica_settle to=$&replica_stop
  meas tran replica_in avg i(vrin) from=$&replica_settle to=$&replica_stop
  meas tran replica_qp avg i(vrqp) from=$&replica_settle to=$&replica_stop
  meas tran replica_qn avg i(vrqn) from=$&replica_settle to=$&replica_stop
  if (abs(replica_ip) > 1) | (abs(replica_in) > 1) | (abs(replica_qp) > 1) | (abs(replica_qn) > 1)
    echo "FAIL: no mean current from the replica in run $replica_run"
    quit 1
  end
  let replica_di = (replica_in - replica_ip)/2
  let replica_dq = (replica_qn - replica_qp)/2

  if $replica_run = 0
    set replica_offset_i = "$&replica_di"
    set replica_offset_q = "$&replica_dq"
    let replica_offset_i_ua = 1e6*replica_di
    let replica_offset_q_ua = 1e6*replica_dq
    echo "replica_offset_i_ua = $&replica_offset_i_ua"
    echo "replica_offset_q_ua = $&replica_offset_q_ua"
  end
  if $replica_run = 1
    let y_ii = (replica_di - ($replica_offset_i))/replica_dv
    let y_qi = (replica_dq - ($replica_offset_q))/replica_dv
    let y_ii_ms = 1000*y_ii
    let y_qi_ms = 1000*y_qi
    echo "y_ii_ms = $&y_ii_ms"
    echo "y_qi_ms = $&y_qi_ms"
    alter @gyii[gain] = $&y_ii
    alter @gyqi[gain] = $&y_qi
  end
  if $replica_run = 2
    let y_iq = (replica_di - ($replica_offset_i))/replica_dv
    let y_qq = (replica_dq - ($replica_offset_q))/replica_dv
    let y_iq_ms = 1000*y_iq
    let y_qq_ms = 1000*y_qq
    echo "y_iq_ms = $&y_iq_ms"
    echo "y_qq_ms = $&y_qq_ms"
    alter @gyiq[gain] = $&y_iq
    alter @gyqq[gain] = $&y_qq
  end
end

* ----------------------------------------------------------------------------
* LO held again
* ----------------------------------------------------------------------------
alter @vrloip[pulse] = [ $&replica_vdd $&replica_vdd $&replica_half $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloin[pulse] = [ 0 0 $&replica_half $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloqp[pulse] = [ 0 0 $&replica_quarter $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
alter @vrloqn[pulse] = [ $&replica_vdd $&replica_vdd $&replica_quarter $&replica_tedge $&replica_tedge $&replica_width $&replica_tlo ]
.endc
