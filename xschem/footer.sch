v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=FOOT
W=0.84
L=0.25
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l1 sig_type=std_logic lab=VVSS}
C {lab_pin.sym} 420 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l3 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 420 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=PARK
W=3.36
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l6 sig_type=std_logic lab=VVSS}
C {lab_pin.sym} 380 -400 0 0 {name=l7 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {ipin.sym} 60 -460 0 0 {name=p1 lab=RWL}
C {opin.sym} 60 -420 0 0 {name=p2 lab=VVSS}
C {iopin.sym} 60 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} 60 -340 0 0 {name=p4 lab=VSS}
