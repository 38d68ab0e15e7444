v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 switch: 760 um, 0.85 ohm against M2's 6.1 ohm at tt} -260 40 0 0 0.2 0.2 {}
T {M2 cascode: 745 um, its drain capacitance is the class-E shunt capacitance} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=760u
ng=152
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M2
l=0.45u
w=745u
ng=149
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 20 -110 0 1 {name=l6 lab=D}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VG}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VSS}
