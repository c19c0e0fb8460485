julquad_iq held IF response bench
* ============================================================================
* iq_if_response.sp  held-LO IF response of both quadrature paths
* ============================================================================

.param flo      = 2.4e9
.param fratio   = 3e6
.param lo_run   = 0
.param lo_i     = 1
.param lo_q     = 0

.include iq_mixer.inc

vrfp   rf_p_src 0 0
vrfn   rf_n_src 0 0

.include iq_network.inc
.include iq_admittance.inc
.include iq_held.inc

.end
