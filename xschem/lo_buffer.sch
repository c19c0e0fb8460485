v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lo_buffer.sch  three-inverter LO driver for one phase
==========================================================} -160 -360 0 0 0.3 0.3 {}
T {balanced,
fanout 2 into stage 2} 140 -220 0 0 0.2 0.2 {}
T {balanced,
fanout 1.8 into stage 3} 340 -220 0 0 0.2 0.2 {}
T {pull-up 14u against pull-down 8u:
equal rise and fall into the gate
coupling capacitor, so the gates
cross at their mean and the bias
alone sets the crossing} 540 -260 0 0 0.2 0.2 {}
C {ipin.sym} -120 -40 0 0 {name=p1 lab=in}
C {opin.sym} -40 -40 0 0 {name=p2 lab=out}
C {iopin.sym} -40 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} -40 40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M2
l=0.13u
w=4u
ng=2
m=1
as=1.36e-12
ad=0.76e-12
ps=9.36e-6
pd=4.76e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -70 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
as=0.68e-12
ad=0.38e-12
ps=5.36e-6
pd=2.76e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M4
l=0.13u
w=8u
ng=4
m=1
as=2.12e-12
ad=1.52e-12
ps=14.12e-6
pd=9.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3
l=0.13u
w=4u
ng=4
m=1
as=1.06e-12
ad=0.76e-12
ps=8.12e-6
pd=5.52e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M6
l=0.13u
w=13.98u
ng=6
m=1
as=3.36e-12
ad=2.66e-12
ps=21.55e-6
pd=16.28e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M5
l=0.13u
w=8u
ng=4
m=1
as=2.12e-12
ad=1.52e-12
ps=14.12e-6
pd=9.52e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=vss}
