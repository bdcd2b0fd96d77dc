v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} -30 65 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RWL dir=in}
L 7 -100 0 -60 0 {}
T {RWL} -55 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VVSS dir=out}
L 7 60 0 100 0 {}
T {VVSS} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -60 {}
T {VDD} 5 -90 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 60 0 100 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
