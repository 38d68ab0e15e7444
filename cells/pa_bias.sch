v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0
l=4u
w=64u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, 16 units of 0.625 uA, L 4 um for matching of VG} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=ML0
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=J0}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {leg 0, 1 unit} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=ML1
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=J1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {leg 1, 2 units} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=ML2
l=4u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=J2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {leg 2, 4 units} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=ML3
l=4u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=J3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {leg 3, 8 units} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -150 0 0 {name=MS0
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -180 0 1 {name=l21 lab=K2}
C {lab_pin.sym} 180 -150 0 0 {name=l22 lab=PC[0]}
C {lab_pin.sym} 220 -120 0 1 {name=l23 lab=J0}
C {lab_pin.sym} 220 -150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=MS1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=K2}
C {lab_pin.sym} 380 -150 0 0 {name=l26 lab=PC[1]}
C {lab_pin.sym} 420 -120 0 1 {name=l27 lab=J1}
C {lab_pin.sym} 420 -150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MS2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=K2}
C {lab_pin.sym} 580 -150 0 0 {name=l30 lab=PC[2]}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=J2}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=MS3
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -180 0 1 {name=l33 lab=K2}
C {lab_pin.sym} 780 -150 0 0 {name=l34 lab=PC[3]}
C {lab_pin.sym} 820 -120 0 1 {name=l35 lab=J3}
C {lab_pin.sym} 820 -150 0 1 {name=l36 lab=VSS}
T {leg switches, wide enough to run as cascodes from 1.1 V} 740 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MEN
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l37 lab=K}
C {lab_pin.sym} 480 -300 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 520 -270 0 1 {name=l39 lab=K2}
C {lab_pin.sym} 520 -300 0 1 {name=l40 lab=VSS}
T {carries all legs, 9.4 uA} 440 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -450 0 0 {name=MNC
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -480 0 1 {name=l41 lab=P}
C {lab_pin.sym} 480 -450 0 0 {name=l42 lab=PCAS}
C {lab_pin.sym} 520 -420 0 1 {name=l43 lab=K}
C {lab_pin.sym} 520 -450 0 1 {name=l44 lab=VSS}
T {keeps the logic switches below 2.2 V when P floats to VDDIO} 440 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -650 0 0 {name=MP0
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -620 0 1 {name=l45 lab=P}
C {lab_pin.sym} 480 -650 0 0 {name=l46 lab=P}
C {lab_pin.sym} 520 -680 0 1 {name=l47 lab=VDDIO}
C {lab_pin.sym} 520 -650 0 1 {name=l48 lab=VDDIO}
T {mirror 1:10, 9.4 uA to 94 uA, L 2 um for matching of VG} 440 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -650 0 0 {name=MP1
l=2u
w=160u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -620 0 1 {name=l49 lab=Q}
C {lab_pin.sym} 780 -650 0 0 {name=l50 lab=P}
C {lab_pin.sym} 820 -680 0 1 {name=l51 lab=VDDIO}
C {lab_pin.sym} 820 -650 0 1 {name=l52 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MPC
l=0.45u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -470 0 1 {name=l53 lab=VG}
C {lab_pin.sym} 780 -500 0 0 {name=l54 lab=PCAS}
C {lab_pin.sym} 820 -530 0 1 {name=l55 lab=Q}
C {lab_pin.sym} 820 -500 0 1 {name=l56 lab=VDDIO}
T {cascode keeps MP1 gate-drain under 1.5 V with VG at 0} 740 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -350 0 0 {name=MR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -380 0 1 {name=l57 lab=VG}
C {lab_pin.sym} 1080 -350 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1120 -320 0 1 {name=l59 lab=S}
C {lab_pin.sym} 1120 -350 0 1 {name=l60 lab=VSS}
T {replica of M2 at 47 uA/um, so VG rises with temperature} 1040 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RR
w=1u
l=23.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -180 0 0 {name=l61 lab=S}
C {lab_pin.sym} 1100 -120 0 0 {name=l62 lab=VSS}
T {I R near 0.6 V at 94 uA sets VG 1.81 V at tt} 1040 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -350 0 0 {name=CD
model=cap_cmim
w=122u
l=122u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -380 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 1300 -320 0 0 {name=l64 lab=VSS}
T {22 pF, 20 pF at cap bcs, against M2 gate charge and Cgd} 1240 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -650 0 0 {name=RA
w=0.5u
l=346u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -680 0 0 {name=l65 lab=VDDIO}
C {lab_pin.sym} 1600 -620 0 0 {name=l66 lab=PCAS}
T {divider 180k, 220k, 240k, PCAS 0.55 VDDIO when enabled} 1540 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -450 0 0 {name=RB
w=0.5u
l=423u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -480 0 0 {name=l67 lab=PCAS}
C {lab_pin.sym} 1600 -420 0 0 {name=l68 lab=X}
C {sg13g2_pr/rppd.sym} 1600 -250 0 0 {name=RC
w=0.5u
l=461u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -280 0 0 {name=l69 lab=X}
C {lab_pin.sym} 1600 -220 0 0 {name=l70 lab=VSS}
T {X is 0.375 VDDIO when released} 1540 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -450 0 0 {name=CP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -480 0 0 {name=l71 lab=PCAS}
C {lab_pin.sym} 1800 -420 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -250 0 0 {name=MXE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -280 0 1 {name=l73 lab=X}
C {lab_pin.sym} 1880 -250 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1920 -220 0 1 {name=l75 lab=Z}
C {lab_pin.sym} 1920 -250 0 1 {name=l76 lab=VSS}
T {X low only with EN, a nonzero code and IREF} 1840 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MX0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 1 {name=l77 lab=Z}
C {lab_pin.sym} 1880 -100 0 0 {name=l78 lab=PC[0]}
C {lab_pin.sym} 1920 -70 0 1 {name=l79 lab=W}
C {lab_pin.sym} 1920 -100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=MX1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -130 0 1 {name=l81 lab=Z}
C {lab_pin.sym} 2080 -100 0 0 {name=l82 lab=PC[1]}
C {lab_pin.sym} 2120 -70 0 1 {name=l83 lab=W}
C {lab_pin.sym} 2120 -100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=MX2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -130 0 1 {name=l85 lab=Z}
C {lab_pin.sym} 2280 -100 0 0 {name=l86 lab=PC[2]}
C {lab_pin.sym} 2320 -70 0 1 {name=l87 lab=W}
C {lab_pin.sym} 2320 -100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MX3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -130 0 1 {name=l89 lab=Z}
C {lab_pin.sym} 2480 -100 0 0 {name=l90 lab=PC[3]}
C {lab_pin.sym} 2520 -70 0 1 {name=l91 lab=W}
C {lab_pin.sym} 2520 -100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MPD
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 0 1 {name=l93 lab=VG}
C {lab_pin.sym} 1280 -100 0 0 {name=l94 lab=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l96 lab=VSS}
T {VG pull-down} 1240 -55 0 0 0.2 0.2 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=VG}
C {iopin.sym} -300 -840 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -810 0 0 {name=p4 lab=PC[3]}
C {iopin.sym} -300 -780 0 0 {name=p5 lab=PC[2]}
C {iopin.sym} -300 -750 0 0 {name=p6 lab=PC[1]}
C {iopin.sym} -300 -720 0 0 {name=p7 lab=PC[0]}
C {iopin.sym} -300 -690 0 0 {name=p8 lab=VDDIO}
C {iopin.sym} -300 -660 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -100 0 0 {name=MXI
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -130 0 1 {name=l97 lab=W}
C {lab_pin.sym} 2680 -100 0 0 {name=l98 lab=IREF}
C {lab_pin.sym} 2720 -70 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2720 -100 0 1 {name=l100 lab=VSS}
T {IREF sense: sinks the divider's 9 uA only while IREF flows, so a lost IREF pulls VG low} 2640 -55 0 0 0.2 0.2 {}
