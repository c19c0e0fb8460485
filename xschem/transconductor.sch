v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
transconductor.sch  split-gate inverter transconductor, two sides
============================================================} -560 -560 0 0 0.3 0.3 {}
T {Ports} -560 -440 0 0 0.25 0.25 {}
T {Reference} -560 120 0 0 0.25 0.25 {}
T {Side p} 60 -300 0 0 0.25 0.25 {}
T {Side n} 960 -300 0 0 0.25 0.25 {}
T {one 0.8u finger of the inverter
NMOS, 20 uA sets 1 mA (1:50)} -560 350 0 0 0.2 0.2 {}
T {gmn 7.8 mS at 1 mA, L 0.3u
for a lower VT than at 0.13u} 450 340 0 0 0.2 0.2 {}
T {gmp 6.2 mS, diode at DC, output
0.36 V at slow_cold keeps NMOS saturated} 450 -60 0 0 0.2 0.2 {}
T {1.4 pF, 12x the NMOS gate load
with its Miller part} -20 160 0 0 0.2 0.2 {}
T {2.9 pF, 12x the PMOS gate load
with its Miller part} -20 -220 0 0 0.2 0.2 {}
T {20 kohm, loads the gate
by under 0.5% at 2.4 GHz} 270 100 0 0 0.2 0.2 {}
T {Rb 20 kohm, over 300x the gate
node impedance at 2.4 GHz, self-bias
loop settles in 50 ns} 270 -150 0 0 0.2 0.2 {}
T {gmn 7.8 mS at 1 mA} 1350 340 0 0 0.2 0.2 {}
T {gmp 6.2 mS} 1350 -60 0 0 0.2 0.2 {}
T {1.4 pF} 880 160 0 0 0.2 0.2 {}
T {2.9 pF} 880 -220 0 0 0.2 0.2 {}
T {20 kohm} 1170 100 0 0 0.2 0.2 {}
T {Rb 20 kohm} 1170 -150 0 0 0.2 0.2 {}
C {iopin.sym} -540 -400 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -540 -370 0 0 {name=p2 lab=rf_n}
C {opin.sym} -520 -340 0 0 {name=p3 lab=out_p}
C {opin.sym} -520 -310 0 0 {name=p4 lab=out_n}
C {ipin.sym} -540 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -540 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -540 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M0
l=0.3u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272e-12
ad=0.272e-12
ps=2.28e-6
pd=2.28e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -380 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1
model=cap_cmim
w=30.5e-6
l=30.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 70 0 0 {name=l5 lab=rf_p}
C {lab_pin.sym} 100 130 0 0 {name=l6 lab=nmos_gate_p}
C {sg13g2_pr/rppd.sym} 250 100 0 0 {name=R1
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 70 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 250 130 0 0 {name=l8 lab=nmos_gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M1
l=0.3u
w=40u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.84e-12
ad=7.6e-12
ps=61.2e-6
pd=59e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 380 300 0 0 {name=l10 lab=nmos_gate_p}
C {lab_pin.sym} 420 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C2
model=cap_cmim
w=43.9e-6
l=43.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -180 0 0 {name=l13 lab=rf_p}
C {lab_pin.sym} 100 -120 0 0 {name=l14 lab=pmos_gate_p}
C {sg13g2_pr/rppd.sym} 250 -150 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -180 0 0 {name=l15 lab=out_p}
C {lab_pin.sym} 250 -120 0 0 {name=l16 lab=pmos_gate_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2
l=0.3u
w=80u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=15.8e-12
ad=15.2e-12
ps=99.8e-6
pd=95.2e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=pmos_gate_p}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=out_p}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C3
model=cap_cmim
w=30.5e-6
l=30.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 0 {name=l21 lab=rf_n}
C {lab_pin.sym} 1000 130 0 0 {name=l22 lab=nmos_gate_n}
C {sg13g2_pr/rppd.sym} 1150 100 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 70 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 1150 130 0 0 {name=l24 lab=nmos_gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M3
l=0.3u
w=40u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.84e-12
ad=7.6e-12
ps=61.2e-6
pd=59e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 270 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 1280 300 0 0 {name=l26 lab=nmos_gate_n}
C {lab_pin.sym} 1320 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C4
model=cap_cmim
w=43.9e-6
l=43.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -180 0 0 {name=l29 lab=rf_n}
C {lab_pin.sym} 1000 -120 0 0 {name=l30 lab=pmos_gate_n}
C {sg13g2_pr/rppd.sym} 1150 -150 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 -180 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 1150 -120 0 0 {name=l32 lab=pmos_gate_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M4
l=0.3u
w=80u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=15.8e-12
ad=15.2e-12
ps=99.8e-6
pd=95.2e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l34 lab=pmos_gate_n}
C {lab_pin.sym} 1320 -70 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 1320 -100 0 1 {name=l36 lab=vdd}
