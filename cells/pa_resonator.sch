v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {coil.sym} 0 -100 0 0 {name=LR l=\{l\} spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=tap}
T {coil of the project model, resonates the node's capacitance} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CR model=cap_cmim w=\{side\} l=\{side\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=tap}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=VSS}
T {blocks DC, large enough to keep the resonance near the coil's own} 20 -10 0 0 0.2 0.2 {}
