v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lo_quarter.sch  NOR2, two inverters, AC-coupled switch gates
==========================================================} -160 -360 0 0 0.3 0.3 {}
T {start falls last and opens the pulse:
nearest the output in the PMOS stack
of all four cells, so every phase
rises with the same delay} 100 -300 0 0 0.2 0.2 {}
T {stack 16u each: the pulse start
is the slowest edge, and a wider
stack overlaps the phases at fast_hot} -100 -220 0 0 0.2 0.2 {}
T {stop pull-down 13u ends the pulse early,
start pull-down 4u only holds nor low
between pulses} 100 170 0 0 0.2 0.2 {}
T {balanced 7.5u, fanout 2
into the output stage} 400 -240 0 0 0.2 0.2 {}
T {balanced 14u output: each pulse
ends before the next rises,
65 mV under turn-on at fast_hot} 600 -260 0 0 0.2 0.2 {}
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
w=16u
ng=7
m=1
as=3.383e-12
ad=3.383e-12
ps=21.25e-6
pd=21.25e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 -130 0 1 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 220 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2
l=0.13u
w=16u
ng=7
m=1
as=3.383e-12
ad=3.383e-12
ps=21.25e-6
pd=21.25e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -90 0 1 {name=l5 sig_type=std_logic lab=stack}
C {lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=nor}
C {lab_pin.sym} 220 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3
l=0.13u
w=4u
ng=2
m=1
as=1.36e-12
ad=0.76e-12
ps=9.36e-6
pd=4.76e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=l9 sig_type=std_logic lab=nor}
C {lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=M4
l=0.13u
w=13u
ng=6
m=1
as=3.12e-12
ad=2.47e-12
ps=20.21e-6
pd=15.28e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 70 0 1 {name=l13 sig_type=std_logic lab=nor}
C {lab_pin.sym} 300 100 0 0 {name=l14 sig_type=std_logic lab=stop}
C {lab_pin.sym} 340 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=M5
l=0.13u
w=7.5u
ng=4
m=1
as=1.988e-12
ad=1.425e-12
ps=13.37e-6
pd=9.02e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -100 0 0 {name=l18 sig_type=std_logic lab=nor}
C {lab_pin.sym} 480 -70 0 1 {name=l19 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 480 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M6
l=0.13u
w=7.5u
ng=4
m=1
as=1.988e-12
ad=1.425e-12
ps=13.37e-6
pd=9.02e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 70 0 1 {name=l21 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 440 100 0 0 {name=l22 sig_type=std_logic lab=nor}
C {lab_pin.sym} 480 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=M7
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
C {lab_pin.sym} 680 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -100 0 0 {name=l26 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 680 -70 0 1 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=M8
l=0.13u
w=14u
ng=7
m=1
as=2.96e-12
ad=2.96e-12
ps=18.96e-6
pd=18.96e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 70 0 1 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 640 100 0 0 {name=l30 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 680 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l32 sig_type=std_logic lab=vss}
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
