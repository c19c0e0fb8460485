v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
cmfb.sch  common-mode feedback of the TIA inputs
================================================================} -420 -760 0 0 0.3 0.3 {}
C {ipin.sym} -380 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -380 -560 0 0 {name=p2 lab=in_n}
C {ipin.sym} -380 -520 0 0 {name=p3 lab=vref}
C {opin.sym} -380 -480 0 0 {name=p4 lab=cmc}
C {iopin.sym} -380 -440 0 0 {name=p5 lab=ib}
C {iopin.sym} -380 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=vss}
T {Tail and sense pair} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mreference
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3e-12
ad=3.8e-12
ps=3.212e-05
pd=2.152e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA drawn out at ib} 60 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mtail
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.67e-11
ad=1.52e-11
ps=9.668e-05
pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -370 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {80 uA, ratio 4} 460 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Msense_p
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.67e-11
ad=1.52e-11
ps=9.668e-05
pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -370 0 0 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 820 -430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -400 0 0 {name=l12 sig_type=std_logic lab=tail}
T {gates only at the virtual ground
gm/Id near 18 at 20 uA} 860 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Msense_n
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.67e-11
ad=1.52e-11
ps=9.668e-05
pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -370 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1220 -430 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 sig_type=std_logic lab=tail}
T {matched to Msense_p} 1260 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mvref_a
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.67e-11
ad=1.52e-11
ps=9.668e-05
pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -370 0 0 {name=l17 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1580 -400 0 0 {name=l18 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 -430 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 -400 0 0 {name=l20 sig_type=std_logic lab=tail}
T {reference side, two halves
matched to the sense pair} 1660 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Mvref_b
l=1u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.67e-11
ad=1.52e-11
ps=9.668e-05
pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -370 0 0 {name=l21 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1980 -400 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 -430 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -400 0 0 {name=l24 sig_type=std_logic lab=tail}
T {matched to Mvref_a} 2060 -440 0 0 0.15 0.15 {}
T {Sense mirror into the cmc diode} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Mdiode_sense
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72e-12
ad=1.52e-12
ps=1.736e-05
pd=8.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 0 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -60 0 0 {name=l26 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l28 sig_type=std_logic lab=vss}
T {40 uA at balance
L 1u keeps the sense node fast} 60 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=Mdiode_reference
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72e-12
ad=1.52e-12
ps=1.736e-05
pd=8.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -90 0 0 {name=l29 sig_type=std_logic lab=reference}
C {lab_pin.sym} 380 -60 0 0 {name=l30 sig_type=std_logic lab=reference}
C {lab_pin.sym} 420 -30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
T {keeps both pair drains
at the same voltage} 460 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=Mmirror
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12
ad=3.04e-12
ps=2.612e-05
pd=1.752e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -90 0 0 {name=l33 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 780 -60 0 0 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l36 sig_type=std_logic lab=vss}
T {ratio 2, 80 uA into the cmc diode} 860 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=Mcascode
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12
ad=3.04e-12
ps=2.612e-05
pd=1.752e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -90 0 0 {name=l37 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1180 -60 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 -60 0 0 {name=l40 sig_type=std_logic lab=vss}
T {gate on the tail holds Mmirror near 0.28 V
while cmc moves 0.45 to 0.81 V with vdd} 1260 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=Mcmc
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3e-12
ad=3.8e-12
ps=3.212e-05
pd=2.152e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 -60 0 0 {name=l42 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 -90 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -60 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {diode the pull-ups mirror
the inputs high cut it off} 1660 -100 0 0 0.15 0.15 {}
