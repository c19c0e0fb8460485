v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
quad.sch  passive NMOS double-balanced switching quad
==========================================================} -160 -300 0 0 0.3 0.3 {}
T {L 0.13u: lowest Ron times Cgg at slow_cold
16 fingers of 2u: low gate resistance, and the
smaller drain junction is placed on the Cc node} 120 -200 0 0 0.2 0.2 {}
C {ipin.sym} -120 -100 0 0 {name=p1 lab=in_p}
C {ipin.sym} -120 -60 0 0 {name=p2 lab=in_n}
C {ipin.sym} -120 -20 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -120 20 0 0 {name=p4 lab=lo_n}
C {opin.sym} -40 -100 0 0 {name=p5 lab=out_p}
C {opin.sym} -40 -60 0 0 {name=p6 lab=out_n}
C {iopin.sym} -40 20 0 0 {name=p7 lab=vss}
T {W 32u: Ron 83 ohm
at slow_cold} 230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=32u
ng=16
m=1
as=6.68e-12
ad=6.08e-12
ps=42.68e-6
pd=38.08e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 32u: Ron 83 ohm
at slow_cold} 430 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=32u
ng=16
m=1
as=6.68e-12
ad=6.08e-12
ps=42.68e-6
pd=38.08e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 32u: Ron 83 ohm
at slow_cold} 630 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=0.13u
w=32u
ng=16
m=1
as=6.68e-12
ad=6.08e-12
ps=42.68e-6
pd=38.08e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 32u: Ron 83 ohm
at slow_cold} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4
l=0.13u
w=32u
ng=16
m=1
as=6.68e-12
ad=6.08e-12
ps=42.68e-6
pd=38.08e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vss}
