* ============================================================================
* conversion.inc  quadrature three-phase and held IF ratios
* ============================================================================
* The runner sets fratio and the running admittance y_ii, y_qi, y_iq and
* y_qq (S), measured by replica.inc, so the replica stays out of the
* three-phase transient.

.include ../iq_three_phase.inc
.include ../iq_network.inc

.csparam y_ii={y_ii}
.csparam y_qi={y_qi}
.csparam y_iq={y_iq}
.csparam y_qq={y_qq}

.control
alter @gyii[gain] = $&y_ii
alter @gyqi[gain] = $&y_qi
alter @gyiq[gain] = $&y_iq
alter @gyqq[gain] = $&y_qq
.endc

.include ../iq_held.inc
