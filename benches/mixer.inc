* ============================================================================
* mixer.inc  julquad with its bench supply, LO, RF port and IF load
* ============================================================================
* The including deck sets flo, lo_run (1 running, 0 held) and lo_phase
* (1 when lo_p starts high), and drives rf_p_src and rf_n_src. A held deck
* also includes held_gates.inc before its first analysis.

.include ../spice/julquad.spice

.param tlo      = {1/flo}
.param tedge    = 30p

xdut   rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 julquad

* supply and reference
vdd    vdd 0 {vdd}
ibias  vdd ibias 20u

* LO, complementary square waves through 50 ohm
vlop   lo_p_src 0 pulse({vdd*lo_phase} {vdd*abs(lo_phase-lo_run)} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon   lo_n_src 0 pulse({vdd*(1-lo_phase)} {vdd*abs(1-lo_phase-lo_run)} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop   lo_p_src lo_p 50
rlon   lo_n_src lo_n 50

* LO drive instance, for held_gates.inc
.control
set held_lo = xdut.xrf.xlo
.endc

* RF port, 100 ohm differential
rrfp   rf_p_src rf_p 50
rrfn   rf_n_src rf_n 50

* IF load
rlp    if_p 0 10k
clp    if_p 0 2p
rln    if_n 0 10k
cln    if_n 0 2p
