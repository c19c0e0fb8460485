v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  reference mirrors, 0.3 V reference, LO gate bias
============================================================} -420 -560 0 0 0.3 0.3 {}
T {Ports} -420 -440 0 0 0.25 0.25 {}
T {NMOS reference and sinks} -120 -90 0 0 0.25 0.25 {}
T {PMOS sources and reference resistor} 1080 -440 0 0 0.25 0.25 {}
T {rppd 5 kohm, lifts the cascode
gates 0.1 V above the mirror gates} 40 -60 0 0 0.2 0.2 {}
T {cascode W 16u L 1u, low
VGS so a sink holds 20 uA
down to 0.3 V} -180 200 0 0 0.2 0.2 {}
T {mirror W 4u L 2u, ibias
node near 0.5 V} -180 360 0 0 0.2 0.2 {}
T {ib_amp_p sink, copy of
the reference leg} 290 360 0 0 0.2 0.2 {}
T {ib_cmfb sink, copy of
the reference leg} 540 360 0 0 0.2 0.2 {}
T {same cascoded leg feeds
the PMOS diode} 790 360 0 0 0.2 0.2 {}
T {diode} 1140 -320 0 0 0.2 0.2 {}
T {ib_gm source} 1390 -320 0 0 0.2 0.2 {}
T {ib_amp_n source} 1640 -320 0 0 0.2 0.2 {}
T {vref current} 1890 -320 0 0 0.2 0.2 {}
T {W 32u L 2u, source error
under 3.5% up to vdd - 0.25 V,
no room for a cascode there} 1080 -180 0 0 0.2 0.2 {}
T {rppd 15 kohm, 20 uA gives
0.3 V at tt} 1900 -60 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -380 -370 0 0 {name=p2 lab=ib_gm}
C {opin.sym} -380 -340 0 0 {name=p3 lab=ib_amp_p}
C {opin.sym} -380 -310 0 0 {name=p4 lab=ib_amp_n}
C {opin.sym} -380 -280 0 0 {name=p5 lab=ib_cmfb}
C {opin.sym} -380 -250 0 0 {name=p6 lab=vref}
C {opin.sym} -380 -220 0 0 {name=p9 lab=vlo}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R1
w=1e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 10 0 0 {name=l2 lab=bottom_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M10
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=bottom_gate}
C {lab_pin.sym} -20 150 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=mid0}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M0
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=mid0}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=bottom_gate}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=M11
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 120 0 1 {name=l11 lab=ib_amp_p}
C {lab_pin.sym} 230 150 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 270 180 0 1 {name=l13 lab=mid1}
C {lab_pin.sym} 270 150 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 270 0 1 {name=l15 lab=mid1}
C {lab_pin.sym} 230 300 0 0 {name=l16 lab=bottom_gate}
C {lab_pin.sym} 270 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M12
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 120 0 1 {name=l19 lab=ib_cmfb}
C {lab_pin.sym} 480 150 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 520 180 0 1 {name=l21 lab=mid2}
C {lab_pin.sym} 520 150 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=mid2}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=bottom_gate}
C {lab_pin.sym} 520 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M13
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 770 120 0 1 {name=l27 lab=pmos_gate}
C {lab_pin.sym} 730 150 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 770 180 0 1 {name=l29 lab=mid3}
C {lab_pin.sym} 770 150 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 770 270 0 1 {name=l31 lab=mid3}
C {lab_pin.sym} 730 300 0 0 {name=l32 lab=bottom_gate}
C {lab_pin.sym} 770 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 770 300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M20
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.48e-12
ad=6.08e-12
ps=50.12e-6
pd=33.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1120 -280 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 -250 0 0 {name=l36 lab=pmos_gate}
C {lab_pin.sym} 1120 -220 0 1 {name=l37 lab=pmos_gate}
C {lab_pin.sym} 1120 -250 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -250 0 0 {name=M21
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.48e-12
ad=6.08e-12
ps=50.12e-6
pd=33.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1370 -280 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1330 -250 0 0 {name=l40 lab=pmos_gate}
C {lab_pin.sym} 1370 -220 0 1 {name=l41 lab=ib_gm}
C {lab_pin.sym} 1370 -250 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=M22
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.48e-12
ad=6.08e-12
ps=50.12e-6
pd=33.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1620 -280 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l44 lab=pmos_gate}
C {lab_pin.sym} 1620 -220 0 1 {name=l45 lab=ib_amp_n}
C {lab_pin.sym} 1620 -250 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -250 0 0 {name=M23
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.48e-12
ad=6.08e-12
ps=50.12e-6
pd=33.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1870 -280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1830 -250 0 0 {name=l48 lab=pmos_gate}
C {lab_pin.sym} 1870 -220 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 1870 -250 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/rppd.sym} 1870 -100 0 0 {name=R2
w=1e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1870 -130 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 1870 -70 0 0 {name=l52 lab=vss}
T {LO gate bias source} 2090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=M24
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2120 -280 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2080 -250 0 0 {name=l54 lab=pmos_gate}
C {lab_pin.sym} 2120 -220 0 1 {name=l55 lab=vlo}
C {lab_pin.sym} 2120 -250 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2120 -130 0 1 {name=l57 lab=vlo}
C {lab_pin.sym} 2080 -100 0 0 {name=l58 lab=vlo}
C {lab_pin.sym} 2120 -70 0 1 {name=l59 lab=lo_source}
C {lab_pin.sym} 2120 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 2120 50 0 0 {name=R3
w=1e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 20 0 0 {name=l61 lab=lo_source}
C {lab_pin.sym} 2120 80 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l63 lab=vlo}
C {lab_pin.sym} 2300 -70 0 0 {name=l64 lab=vss}
T {replica switch, L 0.13u, its source
on a copy of the vref leg, so vlo
follows the TIA common mode and the
switch threshold with body effect.
W 1u puts 10 uA about 100 mV above
the turn-on current density} 1980 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -250 0 0 {name=M25
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.44e-12
ad=3.04e-12
ps=33.36e-6
pd=16.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2370 -280 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2330 -250 0 0 {name=l66 lab=pmos_gate}
C {lab_pin.sym} 2370 -220 0 1 {name=l67 lab=lo_source}
C {lab_pin.sym} 2370 -250 0 1 {name=l68 lab=vdd}
T {Half of the source leg's 20 uA
bypasses the replica. Near vdd at
slow_cold the replica's own source
loses current, and the half
through M25 keeps lo_source near
vref} 2330 -420 0 0 0.2 0.2 {}
T {about 1 pF holds vlo while the
gates settle after the LO starts} 2280 -20 0 0 0.2 0.2 {}
