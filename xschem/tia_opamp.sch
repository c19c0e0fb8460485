v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
tia_opamp.sch  two-stage Miller TIA op-amp with level-shift sinks
================================================================} -420 -760 0 0 0.3 0.3 {}
C {ipin.sym} -380 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -380 -560 0 0 {name=p2 lab=in_n}
C {opin.sym} -380 -520 0 0 {name=p3 lab=out_p}
C {opin.sym} -380 -480 0 0 {name=p4 lab=out_n}
C {ipin.sym} -380 -440 0 0 {name=p5 lab=cmc}
C {iopin.sym} -380 -400 0 0 {name=p6 lab=ib_p}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=ib_n}
C {iopin.sym} -380 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -380 -280 0 0 {name=p9 lab=vss}
T {Tail and input pair} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mreference
l=1u
w=11u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.74e-12
ad=2.09e-12
ps=2.336e-05
pd=1.176e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA drawn out at ib_p
same finger as the tail} 60 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mtail
l=1u
w=242u
ng=44
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.763e-11
ad=4.598e-11
ps=0.0002703
pd=0.0002587
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -370 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=ib_p}
C {lab_pin.sym} 420 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {440 uA, ratio 22, wide so it stays
saturated with 0.3 V across at slow_cold} 460 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Minput_p
l=1u
w=1200u
ng=120
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.31e-10
ad=2.28e-10
ps=0.0012662
pd=0.0012456
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -370 0 0 {name=l9 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 820 -430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -400 0 0 {name=l12 sig_type=std_logic lab=tail}
T {gm 4.4 mS at 220 uA, 4.1 mS at fast_hot
W/L 1200 for weak inversion at L 1u
n-well at source for inputs at 0.3 V
10 um fingers, the model's widest} 860 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Minput_n
l=1u
w=1200u
ng=120
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.31e-10
ad=2.28e-10
ps=0.0012662
pd=0.0012456
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -370 0 0 {name=l13 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1220 -430 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 sig_type=std_logic lab=tail}
T {matched to Minput_p} 1260 -440 0 0 0.15 0.15 {}
T {First-stage loads, common mode set by Rsense} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Mload_p
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.82e-11
ad=1.52e-11
ps=0.00010364
pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 0 0 {name=l17 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 -60 0 0 {name=l18 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {220 uA at Vgs near 0.38 V
keeps the input pair saturated
L 2u for low flicker noise} 60 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=Mload_n
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.82e-11
ad=1.52e-11
ps=0.00010364
pd=8.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -90 0 0 {name=l21 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 -60 0 0 {name=l22 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 420 -30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matched to Mload_p} 460 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=Rsense_p
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -90 0 0 {name=l25 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 800 -30 0 0 {name=l26 sig_type=std_logic lab=load_gate}
T {20 kohm, gates take the mean
of mid_p and mid_n} 860 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -60 0 0 {name=Rsense_n
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -90 0 0 {name=l27 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1200 -30 0 0 {name=l28 sig_type=std_logic lab=load_gate}
T {matched to Rsense_p} 1260 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -60 0 0 {name=Cbypass_p
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -90 0 0 {name=l65 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1600 -30 0 0 {name=l66 sig_type=std_logic lab=load_gate}
T {0.5 pF, carries load_gate over the
sense resistors near the CM crossover,
where the load gates would lag} 1660 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -60 0 0 {name=Cbypass_n
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 -90 0 0 {name=l67 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 2000 -30 0 0 {name=l68 sig_type=std_logic lab=load_gate}
T {matched to Cbypass_p} 2060 -100 0 0 0.15 0.15 {}
T {Second stage and Miller compensation} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=Mpullup_p
l=0.5u
w=135u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.59e-11
ad=2.66e-11
ps=0.0001504
pd=0.0001506
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 280 0 0 {name=l30 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 250 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {about 520 uA, 6.75 times the
cmfb diode; L 0.5u keeps cmc fast} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=Mpullup_n
l=0.5u
w=135u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.59e-11
ad=2.66e-11
ps=0.0001504
pd=0.0001506
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 310 0 0 {name=l33 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 280 0 0 {name=l34 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 250 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 280 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matched to Mpullup_p} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=Mdriver_p
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.28e-11
ad=2.58e-11
ps=0.00012456
pd=0.00014516
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 250 0 0 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 280 0 0 {name=l38 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 820 310 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1.5 of Mload, about 330 uA, so two
in-band tones swing it by under half
L 2u as Mload, so the mirror holds
over corners} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=Mdriver_n
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.28e-11
ad=2.58e-11
ps=0.00012456
pd=0.00014516
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 250 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1180 280 0 0 {name=l42 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1220 310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matched to Mdriver_p} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=Rzero_p
w=1u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l45 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1600 280 0 0 {name=l46 sig_type=std_logic lab=zero_p}
T {2.1 kohm, zero in the left half-plane;
longer costs phase margin at slow_cold} 1660 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cmiller_p
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l47 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 1600 430 0 0 {name=l48 sig_type=std_logic lab=out_p}
T {3.8 pF, loop crossover 24 to 43 MHz
with beta near 0.15 above 12 MHz} 1660 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=Rzero_n
w=1u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2000 220 0 0 {name=l49 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 2000 280 0 0 {name=l50 sig_type=std_logic lab=zero_n}
T {matched to Rzero_p} 2060 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=Cmiller_n
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l51 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 2000 430 0 0 {name=l52 sig_type=std_logic lab=out_n}
T {matched to Cmiller_p} 2060 360 0 0 0.15 0.15 {}
T {Level-shift sinks at the inputs} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=Msink_reference
l=2u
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
C {lab_pin.sym} 20 650 0 0 {name=l53 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} -20 680 0 0 {name=l54 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 20 710 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l56 sig_type=std_logic lab=vss}
T {20 uA pushed in at ib_n} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=Msink_p
l=2u
w=44u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.96e-12
ad=8.96e-12
ps=5.248e-05
pd=5.248e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 650 0 0 {name=l57 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 380 680 0 0 {name=l58 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 420 710 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 680 0 0 {name=l60 sig_type=std_logic lab=vss}
T {110 uA, ratio 5.5, lifts the output 0.3 V
WL 88 um2 for matching with 0.27 V across} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=Msink_n
l=2u
w=44u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.96e-12
ad=8.96e-12
ps=5.248e-05
pd=5.248e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 650 0 0 {name=l61 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 780 680 0 0 {name=l62 sig_type=std_logic lab=ib_n}
C {lab_pin.sym} 820 710 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 680 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matched to Msink_p} 860 640 0 0 0.15 0.15 {}
