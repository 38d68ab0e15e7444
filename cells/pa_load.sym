v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 100 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=D dir=inout}
T {D} -55 5 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RFOUT dir=inout}
T {RFOUT} -55 25 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VDD dir=inout}
T {VDD} -55 45 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
T {VSS} -55 65 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
