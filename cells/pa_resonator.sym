v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l side=@side"
template="name=x1 l=4.2n side=57.6u"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A dir=inout}
T {A} -55 -15 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {VSS} -55 5 0 0 0.2 0.2 {}
T {@symname} -50 -50 0 0 0.25 0.25 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
T {l=@l side=@side} -50 35 0 0 0.2 0.2 {}
