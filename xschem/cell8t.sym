v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
T {@symname} -30 -140 0 0 0.3 0.3 {}
T {@name} -30 125 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WWL dir=in}
L 7 -100 -80 -60 -80 {}
T {WWL} -55 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RWL dir=in}
L 7 -100 -40 -60 -40 {}
T {RWL} -55 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WBL dir=inout}
L 7 -100 0 -60 0 {}
T {WBL} -55 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WBLB dir=inout}
L 7 -100 40 -60 40 {}
T {WBLB} -55 34 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=RBL dir=out}
L 7 60 -80 100 -80 {}
T {RBL} 55 -86 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VVSS dir=in}
L 7 -100 80 -60 80 {}
T {VVSS} -55 74 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=inout}
L 7 60 -40 100 -40 {}
T {Q} 55 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=QB dir=inout}
L 7 60 0 100 0 {}
T {QB} 55 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 7 60 40 100 40 {}
T {VDD} 55 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 7 60 80 100 80 {}
T {VSS} 55 74 0 1 0.2 0.2 {}
