* ============================================================================
* iq_network.inc  running RF side as an admittance at the TIA inputs
* ============================================================================
* Four transconductances across the TIA inputs of xdut stand in for the
* running RF side in held-LO analyses. Each draws current from the pair it
* sits across, (p - n)/2, per volt across the pair that controls it, as
* iq_admittance.inc measures, and loads no common mode. They stay zero until
* the matrix is set, so an earlier transient sees none of them.

gyii     xdut.vi_p xdut.vi_n  xdut.vi_p xdut.vi_n  0
gyiq     xdut.vi_p xdut.vi_n  xdut.vq_p xdut.vq_n  0
gyqi     xdut.vq_p xdut.vq_n  xdut.vi_p xdut.vi_n  0
gyqq     xdut.vq_p xdut.vq_n  xdut.vq_p xdut.vq_n  0
