v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lo_quarter.sch  NAND2, one inverter, AC-coupled switch gates
==========================================================} -160 -360 0 0 0.3 0.3 {}
T {stop pull-up 14u ends the pulse: it lifts
nand before the next phase's start
can pull it down, so phases do not overlap} 100 -300 0 0 0.2 0.2 {}
T {start pull-up 2u only holds
nand high between pulses} -100 -220 0 0 0.2 0.2 {}
T {stack 9u/9u: start rises last and opens
the pulse, nearest nand in every cell,
so the four phases start with one delay;
two stages instead of three halve the
delay that mismatch can move} 100 170 0 0 0.2 0.2 {}
T {output 13u/16u: the pull-down is the
stronger, so each pulse ends before
the next rises} 400 -260 0 0 0.2 0.2 {}
T {1 pF, six times the two switch
gates and their route, passes
about 0.85 of the swing} 860 -200 0 0 0.2 0.2 {}
T {2.6 kohm to the tracking bias:
3 ns to settle the gate level,
nothing of the pulse lost} 860 120 0 0 0.2 0.2 {}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=start}
C {ipin.sym} -120 -40 0 0 {name=p2 lab=stop}
C {opin.sym} -40 -40 0 0 {name=p3 lab=out}
C {ipin.sym} -120 0 0 0 {name=p4 lab=bias}
C {iopin.sym} -40 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -40 40 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M1
l=0.13u
w=14u
ng=7
m=1
as=2.96e-12
ad=2.96e-12
ps=18.96e-6
pd=18.96e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -190 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l11 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 -130 0 1 {name=l12 sig_type=std_logic lab=nand}
C {lab_pin.sym} 220 -160 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -190 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -160 0 0 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} 340 -130 0 1 {name=l22 sig_type=std_logic lab=nand}
C {lab_pin.sym} 340 -160 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3
l=0.13u
w=9u
ng=3
m=1
as=2.16e-12
ad=2.16e-12
ps=13.44e-6
pd=13.44e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l30 sig_type=std_logic lab=nand}
C {lab_pin.sym} 180 0 0 0 {name=l31 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 30 0 1 {name=l32 sig_type=std_logic lab=stack}
C {lab_pin.sym} 220 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4
l=0.13u
w=9u
ng=3
m=1
as=2.16e-12
ad=2.16e-12
ps=13.44e-6
pd=13.44e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=l40 sig_type=std_logic lab=stack}
C {lab_pin.sym} 180 100 0 0 {name=l41 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=M5
l=0.13u
w=13u
ng=6
m=1
as=3.12e-12
ad=2.47e-12
ps=20.21e-6
pd=15.28e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -130 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l51 sig_type=std_logic lab=nand}
C {lab_pin.sym} 580 -70 0 1 {name=l52 sig_type=std_logic lab=drive}
C {lab_pin.sym} 580 -100 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M6
l=0.13u
w=16u
ng=8
m=1
as=3.64e-12
ad=3.04e-12
ps=23.64e-6
pd=19.04e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 70 0 1 {name=l60 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 100 0 0 {name=l61 sig_type=std_logic lab=nand}
C {lab_pin.sym} 580 130 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 -100 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 860 -130 0 0 {name=l33 sig_type=std_logic lab=drive}
C {lab_pin.sym} 860 -70 0 0 {name=l34 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 860 60 0 0 {name=R1
w=0.5u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 30 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 90 0 0 {name=l36 sig_type=std_logic lab=bias}
