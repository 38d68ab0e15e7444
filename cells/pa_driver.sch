v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -1000 -370 0 0 {name=p2 lab=GSW}
C {iopin.sym} -1000 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -1000 -310 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -1000 -280 0 0 {name=p5 lab=VSS}
T {input match and self-bias} -1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 0 0 0 {name=CG model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -30 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} -900 30 0 0 {name=l2 lab=gate1}
T {0.87 pF, series arm of the 50 ohm match} -960 45 0 0 0.2 0.2 {}
C {coil.sym} -700 0 0 0 {name=LG l=8n spiceprefix=X}
C {lab_pin.sym} -700 -30 0 0 {name=l3 lab=gate1}
C {lab_pin.sym} -700 30 0 0 {name=l4 lab=lgret}
T {shunt arm, tunes out the gate capacitance} -760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=RS w=2e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l5 lab=gate1}
C {lab_pin.sym} -500 30 0 0 {name=l6 lab=lgret}
T {240 ohm, sets about 0.55 V peak on gate1} -560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 200 0 0 {name=CB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 170 0 0 {name=l7 lab=lgret}
C {lab_pin.sym} -600 230 0 0 {name=l8 lab=VSS}
T {3.8 pF, keeps Lg and Rs off the DC bias} -660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=RF w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 170 0 0 {name=l9 lab=out1}
C {lab_pin.sym} -300 230 0 0 {name=l10 lab=gate1}
T {10 kohm self-bias, little loading at 2.4 GHz} -360 245 0 0 0.2 0.2 {}
T {self-biased stage} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MP1
l=0.13u
w=8u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -180 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} -220 -150 0 0 {name=l12 lab=gate1}
C {lab_pin.sym} -180 -120 0 1 {name=l13 lab=out1}
C {lab_pin.sym} -180 -150 0 1 {name=l14 lab=VDDD}
T {trip near VDDD/2 for 50 % duty} -260 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l15 lab=out1}
C {lab_pin.sym} -220 0 0 0 {name=l16 lab=gate1}
C {lab_pin.sym} -180 30 0 1 {name=l17 lab=foot}
C {lab_pin.sym} -180 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MNEN
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 120 0 1 {name=l19 lab=foot}
C {lab_pin.sym} -220 150 0 0 {name=l20 lab=EN}
C {lab_pin.sym} -180 180 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -180 150 0 1 {name=l22 lab=VSS}
T {EN low cuts the bias current} -260 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MPEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} -220 300 0 0 {name=l24 lab=EN}
C {lab_pin.sym} -180 330 0 1 {name=l25 lab=out1}
C {lab_pin.sym} -180 300 0 1 {name=l26 lab=VDDD}
T {EN low parks out1 high, so GSW low} -260 345 0 0 0.2 0.2 {}
T {skewed stage} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=MP2
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -180 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 130 -150 0 0 {name=l28 lab=out1}
C {lab_pin.sym} 170 -120 0 1 {name=l29 lab=out2}
C {lab_pin.sym} 170 -150 0 1 {name=l30 lab=VDDD}
T {trip below out1 at idle, so out2 idles low; sized for the smaller predriver} 90 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MN2
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -30 0 1 {name=l31 lab=out2}
C {lab_pin.sym} 130 0 0 0 {name=l32 lab=out1}
C {lab_pin.sym} 170 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l34 lab=VSS}
T {predriver} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=MP3
l=0.13u
w=17u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -180 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 430 -150 0 0 {name=l36 lab=out2}
C {lab_pin.sym} 470 -120 0 1 {name=l37 lab=out3}
C {lab_pin.sym} 470 -150 0 1 {name=l38 lab=VDDD}
T {low trip, GSW on for 53 % at tt and 56 % at ss_hot; a longer on-time costs PAE at ss_hot} 390 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MN3
l=0.13u
w=22u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -30 0 1 {name=l39 lab=out3}
C {lab_pin.sym} 430 0 0 0 {name=l40 lab=out2}
C {lab_pin.sym} 470 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l42 lab=VSS}
T {output stage} 700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=MP4
l=0.13u
w=80u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -180 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 730 -150 0 0 {name=l44 lab=out3}
C {lab_pin.sym} 770 -120 0 1 {name=l45 lab=GSW}
C {lab_pin.sym} 770 -150 0 1 {name=l46 lab=VDDD}
T {80/50 um: the resonator at GSW carries M1's gate charge, the stage only the loss; the NMOS holds GSW near VSS when the drive stops} 690 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN4
l=0.13u
w=50u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -30 0 1 {name=l47 lab=GSW}
C {lab_pin.sym} 730 0 0 0 {name=l48 lab=out3}
C {lab_pin.sym} 770 30 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l50 lab=VSS}
T {estimated wire loads} 100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 250 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 220 0 0 {name=l51 lab=gate1}
C {lab_pin.sym} 150 280 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 270 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l53 lab=out1}
C {lab_pin.sym} 270 280 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 390 250 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 390 220 0 0 {name=l55 lab=out2}
C {lab_pin.sym} 390 280 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 510 250 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 510 220 0 0 {name=l57 lab=out3}
C {lab_pin.sym} 510 280 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 630 250 0 0 {name=CW5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 630 220 0 0 {name=l59 lab=GSW}
C {lab_pin.sym} 630 280 0 0 {name=l60 lab=VSS}
