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
C {iopin.sym} -1000 -250 0 0 {name=p6 lab=GATE1}
C {iopin.sym} -1000 -220 0 0 {name=p7 lab=LGRET}
T {input match and self-bias} -1000 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 0 0 0 {name=CG model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -30 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} -900 30 0 0 {name=l2 lab=GATE1}
T {0.87 pF, series arm of the 50 ohm match} -960 45 0 0 0.2 0.2 {}
T {Lg (8 nH, shunt arm, tunes out the gate capacitance) sits off the drawn core between GATE1 and LGRET} -760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=RS w=2e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l5 lab=GATE1}
C {lab_pin.sym} -500 30 0 0 {name=l6 lab=LGRET}
T {240 ohm, sets about 0.55 V peak on gate1} -560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 200 0 0 {name=CB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 170 0 0 {name=l7 lab=LGRET}
C {lab_pin.sym} -600 230 0 0 {name=l8 lab=VSS}
T {3.8 pF, keeps Lg and Rs off the DC bias} -660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=RF w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 170 0 0 {name=l9 lab=out1}
C {lab_pin.sym} -300 230 0 0 {name=l10 lab=GATE1}
T {10 kohm self-bias, little loading at 2.4 GHz} -360 245 0 0 0.2 0.2 {}
T {self-biased stage} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MP1
l=0.13u
w=10u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -180 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} -220 -150 0 0 {name=l12 lab=GATE1}
C {lab_pin.sym} -180 -120 0 1 {name=l13 lab=out1}
C {lab_pin.sym} -180 -150 0 1 {name=l14 lab=VDDD}
T {trip near VDDD/2 for 50 % duty; 10/5 um carry the on-time limit's replica and wiring on out1, which at 8/4 um held GSW high for 6.6 ns at ss_cold_bcs while the footer came on} -260 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l15 lab=out1}
C {lab_pin.sym} -220 0 0 0 {name=l16 lab=GATE1}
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
C {lab_pin.sym} -220 150 0 0 {name=l20 lab=footgate}
C {lab_pin.sym} -180 180 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -180 150 0 1 {name=l22 lab=VSS}
T {EN low cuts the bias current; its gate rises over about 200 ns, so gate1 walks down before the footer is strong} -260 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MPEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} -220 300 0 0 {name=l24 lab=footgate}
C {lab_pin.sym} -180 330 0 1 {name=l25 lab=out1}
C {lab_pin.sym} -180 300 0 1 {name=l26 lab=VDDD}
T {parks out1 high with EN low and holds it until the footer conducts, so out1 cannot float above VDDD} -260 345 0 0 0.2 0.2 {}
T {skewed stage} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=MP2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -180 0 1 {name=l27 lab=head}
C {lab_pin.sym} 130 -150 0 0 {name=l28 lab=out1}
C {lab_pin.sym} 170 -120 0 1 {name=l29 lab=out2}
C {lab_pin.sym} 170 -150 0 1 {name=l30 lab=VDDD}
T {trip below out1 at idle, so out2 idles low; 16 um with the header gives the on-time of a lone 12 um} 90 -105 0 0 0.2 0.2 {}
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
w=14u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -180 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 430 -150 0 0 {name=l36 lab=out2}
C {lab_pin.sym} 470 -120 0 1 {name=l37 lab=out3}
C {lab_pin.sym} 470 -150 0 1 {name=l38 lab=VDDD}
T {low trip, GSW on for 54 % at tt and 57.5 % at ss_hot with the drawn wiring; a longer on-time costs PAE at ss_hot} 390 -105 0 0 0.2 0.2 {}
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
T {skewed-stage header and park} 100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=MPH
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 470 0 1 {name=lMPHs lab=VDDD}
C {lab_pin.sym} 130 500 0 0 {name=lMPHg lab=park}
C {lab_pin.sym} 170 530 0 1 {name=lMPHd lab=head}
C {lab_pin.sym} 170 500 0 1 {name=lMPHb lab=VDDD}
T {three times MP2, so the on-time moves little} 90 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 650 0 0 {name=MNP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 620 0 1 {name=lMNPd lab=out2}
C {lab_pin.sym} 130 650 0 0 {name=lMNPg lab=park}
C {lab_pin.sym} 170 680 0 1 {name=lMNPs lab=VSS}
C {lab_pin.sym} 170 650 0 1 {name=lMNPb lab=VSS}
T {holds out2 low, so GSW low, until the footer is on} 90 695 0 0 0.2 0.2 {}
T {slow footer gate} -1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 500 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 470 0 1 {name=lMPIs lab=VDDD}
C {lab_pin.sym} -920 500 0 0 {name=lMPIg lab=EN}
C {lab_pin.sym} -880 530 0 1 {name=lMPId lab=enb}
C {lab_pin.sym} -880 500 0 1 {name=lMPIb lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 650 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 620 0 1 {name=lMNId lab=enb}
C {lab_pin.sym} -920 650 0 0 {name=lMNIg lab=EN}
C {lab_pin.sym} -880 680 0 1 {name=lMNIs lab=VSS}
C {lab_pin.sym} -880 650 0 1 {name=lMNIb lab=VSS}
T {EN inverter} -960 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 500 0 0 {name=MPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -680 470 0 1 {name=lMPSs lab=VDDD}
C {lab_pin.sym} -720 500 0 0 {name=lMPSg lab=enb}
C {lab_pin.sym} -680 530 0 1 {name=lMPSd lab=slow}
C {lab_pin.sym} -680 500 0 1 {name=lMPSb lab=VDDD}
T {switches the pull-up resistor only} -760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 650 0 0 {name=MNS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -680 620 0 1 {name=lMNSd lab=footgate}
C {lab_pin.sym} -720 650 0 0 {name=lMNSg lab=enb}
C {lab_pin.sym} -680 680 0 1 {name=lMNSs lab=VSS}
C {lab_pin.sym} -680 650 0 1 {name=lMNSb lab=VSS}
T {empties CSL in about 2 ns, so EN low cuts the footer at once} -760 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 500 0 0 {name=RSL w=0.5e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 470 0 0 {name=lRSLa lab=slow}
C {lab_pin.sym} -500 530 0 0 {name=lRSLb lab=footgate}
T {about 145 kohm with CSL: 167 to 255 ns over the corners, against the loop's 40 ns} -560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 650 0 0 {name=CSL model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 620 0 0 {name=lCSLa lab=footgate}
C {lab_pin.sym} -500 680 0 0 {name=lCSLb lab=VSS}
T {1.35 pF} -560 695 0 0 0.2 0.2 {}
T {release of the park} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MPA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 470 0 1 {name=lMPAs lab=VDDD}
C {lab_pin.sym} -220 500 0 0 {name=lMPAg lab=footgate}
C {lab_pin.sym} -180 530 0 1 {name=lMPAd lab=relb}
C {lab_pin.sym} -180 500 0 1 {name=lMPAb lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 650 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 620 0 1 {name=lMNAd lab=relb}
C {lab_pin.sym} -220 650 0 0 {name=lMNAg lab=footgate}
C {lab_pin.sym} -180 680 0 1 {name=lMNAs lab=VSS}
C {lab_pin.sym} -180 650 0 1 {name=lMNAb lab=VSS}
T {trips at 0.54 to 0.58 VDDD, so the park lifts once the footer is strong} -260 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=lMPBs lab=VDDD}
C {lab_pin.sym} -20 500 0 0 {name=lMPBg lab=relb}
C {lab_pin.sym} 20 530 0 1 {name=lMPBd lab=rel}
C {lab_pin.sym} 20 500 0 1 {name=lMPBb lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 620 0 1 {name=lMNBd lab=rel}
C {lab_pin.sym} -20 650 0 0 {name=lMNBg lab=relb}
C {lab_pin.sym} 20 680 0 1 {name=lMNBs lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=lMNBb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPC1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 1 {name=lMPC1s lab=VDDD}
C {lab_pin.sym} 280 800 0 0 {name=lMPC1g lab=rel}
C {lab_pin.sym} 320 830 0 1 {name=lMPC1d lab=park}
C {lab_pin.sym} 320 800 0 1 {name=lMPC1b lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 800 0 0 {name=MPC2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 770 0 1 {name=lMPC2s lab=VDDD}
C {lab_pin.sym} 430 800 0 0 {name=lMPC2g lab=EN}
C {lab_pin.sym} 470 830 0 1 {name=lMPC2d lab=park}
C {lab_pin.sym} 470 800 0 1 {name=lMPC2b lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=MNC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 920 0 1 {name=lMNC1d lab=park}
C {lab_pin.sym} 280 950 0 0 {name=lMNC1g lab=rel}
C {lab_pin.sym} 320 980 0 1 {name=lMNC1s lab=nand}
C {lab_pin.sym} 320 950 0 1 {name=lMNC1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MNC2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1070 0 1 {name=lMNC2d lab=nand}
C {lab_pin.sym} 280 1100 0 0 {name=lMNC2g lab=EN}
C {lab_pin.sym} 320 1130 0 1 {name=lMNC2s lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=lMNC2b lab=VSS}
T {park = not (rel and EN): EN falling parks GSW without waiting for the slow node} 240 1145 0 0 0.2 0.2 {}
T {weak pull-down into CPK: the park lifts over about 10 ns, so the gate resonator rings up without overshoot} 240 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 950 0 0 {name=CPK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 920 0 0 {name=lCPKa lab=park}
C {lab_pin.sym} 600 980 0 0 {name=lCPKb lab=VSS}
T {0.15 pF} 540 995 0 0 0.2 0.2 {}
T {on-time limit: a switch-gate pulse is cut at about 0.27 ns at ff_cold, against 0.22 ns in steady running, so the feed choke cannot build up current when the drive stops} 100 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1400 0 0 {name=MPR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 1370 0 1 {name=lMPRs lab=VDDD}
C {lab_pin.sym} 130 1400 0 0 {name=lMPRg lab=out1}
C {lab_pin.sym} 170 1430 0 1 {name=lMPRd lab=rep}
C {lab_pin.sym} 170 1400 0 1 {name=lMPRb lab=VDDD}
T {replica of the first stage at a quarter of MP1, so it loads out1 little; its trip sits 5 to 7 mV above out1 at idle, above the skewed stage, so rep stays high until out1 has passed that stage} 90 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1550 0 0 {name=MNR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 1520 0 1 {name=lMNRd lab=rep}
C {lab_pin.sym} 130 1550 0 0 {name=lMNRg lab=out1}
C {lab_pin.sym} 170 1580 0 1 {name=lMNRs lab=VSS}
C {lab_pin.sym} 170 1550 0 1 {name=lMNRb lab=VSS}
T {half of MPR, as MN1 is of MP1; takes rep to VSS while out1 is high, even at ss_hot where out1 peaks near 1 V} 90 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPD
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 1 {name=lMPDs lab=VDDD}
C {lab_pin.sym} 380 1400 0 0 {name=lMPDg lab=rep}
C {lab_pin.sym} 420 1430 0 1 {name=lMPDd lab=dly}
C {lab_pin.sym} 420 1400 0 1 {name=lMPDb lab=VDDD}
T {resets dly while rep is low, so a fired limit holds until out1 swings past the replica} 340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1550 0 0 {name=MND
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1520 0 1 {name=lMNDd lab=dly}
C {lab_pin.sym} 380 1550 0 0 {name=lMNDg lab=out2}
C {lab_pin.sym} 420 1580 0 1 {name=lMNDs lab=VSS}
C {lab_pin.sym} 420 1550 0 1 {name=lMNDb lab=VSS}
T {0.8 um empties CD over the limit time while out2 is high; gated by out2, not rep, so dly holds while the park keeps out2 low at start-up} 340 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 1550 0 0 {name=CD model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 1520 0 0 {name=lCDa lab=dly}
C {lab_pin.sym} 550 1580 0 0 {name=lCDb lab=VSS}
T {4.5 um, sets the limit with MND and the wiring of dly} 490 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MPK
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1370 0 1 {name=lMPKs lab=VDDD}
C {lab_pin.sym} 680 1400 0 0 {name=lMPKg lab=dly}
C {lab_pin.sym} 720 1430 0 1 {name=lMPKd lab=clip}
C {lab_pin.sym} 720 1400 0 1 {name=lMPKb lab=VDDD}
T {sharpens the edge of clip} 640 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1550 0 0 {name=MNK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1520 0 1 {name=lMNKd lab=clip}
C {lab_pin.sym} 680 1550 0 0 {name=lMNKg lab=dly}
C {lab_pin.sym} 720 1580 0 1 {name=lMNKs lab=VSS}
C {lab_pin.sym} 720 1550 0 1 {name=lMNKb lab=VSS}
T {clip low while dly is high} 640 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1550 0 0 {name=MNL
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 970 1520 0 1 {name=lMNLd lab=out2}
C {lab_pin.sym} 930 1550 0 0 {name=lMNLg lab=clip}
C {lab_pin.sym} 970 1580 0 1 {name=lMNLs lab=VSS}
C {lab_pin.sym} 970 1550 0 1 {name=lMNLb lab=VSS}
T {pulls out2 under the predriver trip against MP2 and the header, so GSW falls} 890 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 1 {name=lMPLs lab=VDDD}
C {lab_pin.sym} 1180 1400 0 0 {name=lMPLg lab=clip}
C {lab_pin.sym} 1220 1430 0 1 {name=lMPLd lab=hold}
C {lab_pin.sym} 1220 1400 0 1 {name=lMPLb lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1550 0 0 {name=MPQ
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1520 0 1 {name=lMPQs lab=hold}
C {lab_pin.sym} 1180 1550 0 0 {name=lMPQg lab=out2}
C {lab_pin.sym} 1220 1580 0 1 {name=lMPQd lab=dly}
C {lab_pin.sym} 1220 1550 0 1 {name=lMPQb lab=VDDD}
T {recharge dly between pulses while the limit is off; rep alone cannot at start-up, where out1 swings only around the replica's trip} 1140 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1550 0 0 {name=MNF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 1520 0 1 {name=lMNFd lab=dly}
C {lab_pin.sym} 1430 1550 0 0 {name=lMNFg lab=clip}
C {lab_pin.sym} 1470 1580 0 1 {name=lMNFs lab=VSS}
C {lab_pin.sym} 1470 1550 0 1 {name=lMNFb lab=VSS}
T {holds a fired limit: clip keeps dly low until MPD resets it} 1390 1595 0 0 0.2 0.2 {}
