v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feed: 4.72 nH, DC drop about 75 mV at tt} 40 -280 0 0 0.2 0.2 {}
T {supply end of the choke: 20 pF} 240 -280 0 0 0.2 0.2 {}
T {series Cs: 1.97 pF sets the excess reactance with Lx and Lm} 40 -60 0 0 0.2 0.2 {}
T {Lm: 2.0 nH, with C3 a tank at 7.35 GHz that blocks H3 (7.0 to 7.75 GHz over the MIM spread); its peak impedance scales with Lm, since the coil's Q is fixed} 240 -60 0 0 0.2 0.2 {}
T {trap: Lt and Ct series-resonant at 4.73 GHz, capacitive at 2.4 GHz; below the tank, for H2 at cap bcs} 440 -60 0 0 0.2 0.2 {}
C {coil.sym} 0 -200 0 0 {name=Lch l=4.72n spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=D}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Cdec model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cs model=cap_cmim w=36.15e-6 l=36.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=D}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=series}
C {coil.sym} 200 0 0 0 {name=Lm l=2.0n spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=series2}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=RFOUT}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3 model=cap_cmim w=12.45e-6 l=12.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=series2}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=RFOUT}
C {coil.sym} 400 0 0 0 {name=Lt l=1.76n spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=RFOUT}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=trap}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Ct model=cap_cmim w=20.65e-6 l=20.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l13 lab=trap}
C {lab_pin.sym} 400 130 0 0 {name=l14 lab=VSS}
T {Lx: 0.49 nH, with Cx a tank at 4.85 GHz that blocks H2; above the trap, for cap wcs at the band top} 40 160 0 0 0.2 0.2 {}
C {coil.sym} 0 240 0 0 {name=Lx l=0.49n spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l15 lab=series}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=series2}
C {sg13g2_pr/cap_cmim.sym} 100 240 0 0 {name=Cx model=cap_cmim w=38.29e-6 l=38.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 210 0 0 {name=l17 lab=series}
C {lab_pin.sym} 100 270 0 0 {name=l18 lab=series2}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=D}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
