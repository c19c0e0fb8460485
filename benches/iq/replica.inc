* ============================================================================
* replica.inc  running admittance of the quadrature RF side alone
* ============================================================================
* The runner sets flo. The replica sets the four held-network elements, which
* have no mixer to load in this deck and sit on a node of their own.

.param tlo   = {1/flo}
.param tedge = 30p

vdd      vdd 0 {vdd}

rnetwork network 0 1
gyii     network 0 network 0 0
gyiq     network 0 network 0 0
gyqi     network 0 network 0 0
gyqq     network 0 network 0 0

.include ../iq_admittance.inc
