* ============================================================================
* iq_mixer.inc  julquad_iq with its bench supply, LO, RF port and IF load
* ============================================================================
* The including deck sets flo and lo_run (1 running, 0 held). Held pins
* stand in the state of one phase, set by lo_i and lo_q, the levels of
* lo_i_p and lo_q_p: ph0 (1, 0), ph90 (1, 1), ph180 (0, 1), ph270 (0, 0).
* The switch gates are AC-coupled, so with the pins held every gate rests at
* its bias and no quad conducts, whichever state the pins stand in. A
* running LO starts from the pins of ph0, so lo_i = 1 and lo_q = 0 with it.
* The deck drives rf_p_src and rf_n_src.

.include ../spice/julquad_iq.spice

.param tlo      = {1/flo}
.param tedge    = 30p

xdut   rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ibias vdd 0 julquad_iq

* supply and reference
vdd    vdd 0 {vdd}
ibias  vdd ibias 20u

* LO, two complementary pairs with Q lagging I by a quarter period, 50 ohm
vloip  lo_i_p_src 0 pulse({vdd*lo_i} {vdd*abs(lo_i-lo_run)} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin  lo_i_n_src 0 pulse({vdd*(1-lo_i)} {vdd*abs(1-lo_i-lo_run)} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp  lo_q_p_src 0 pulse({vdd*lo_q} {vdd*abs(lo_q-lo_run)} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn  lo_q_n_src 0 pulse({vdd*(1-lo_q)} {vdd*abs(1-lo_q-lo_run)} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloip  lo_i_p_src lo_i_p 50
rloin  lo_i_n_src lo_i_n 50
rloqp  lo_q_p_src lo_q_p 50
rloqn  lo_q_n_src lo_q_n 50

* RF port, 100 ohm differential
rrfp   rf_p_src rf_p 50
rrfn   rf_n_src rf_n 50

* IF loads
rlip   if_i_p 0 10k
clip   if_i_p 0 2p
rlin   if_i_n 0 10k
clin   if_i_n 0 2p
rlqp   if_q_p 0 10k
clqp   if_q_p 0 2p
rlqn   if_q_n 0 10k
clqn   if_q_n 0 2p
