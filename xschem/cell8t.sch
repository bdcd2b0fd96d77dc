v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=PU1
W=0.94
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l8 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -400 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=PU2
W=0.94
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 -400 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=PD1
W=0.59
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 -370 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l19 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=PD2
W=0.59
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 -370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -400 0 0 {name=l24 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=PG1
W=0.75
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l27 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 220 -170 0 1 {name=l28 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 -200 0 0 {name=l29 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 220 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=PG2
W=0.75
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l32 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 420 -170 0 1 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 -200 0 0 {name=l34 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 420 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=RA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l37 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 -170 0 1 {name=l38 sig_type=std_logic lab=RX}
C {lab_pin.sym} 580 -200 0 0 {name=l39 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 620 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=RD
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l42 sig_type=std_logic lab=RX}
C {lab_pin.sym} 820 -170 0 1 {name=l43 sig_type=std_logic lab=VVSS}
C {lab_pin.sym} 780 -200 0 0 {name=l44 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {ipin.sym} 60 -500 0 0 {name=p1 lab=WWL}
C {ipin.sym} 60 -460 0 0 {name=p2 lab=RWL}
C {iopin.sym} 60 -420 0 0 {name=p3 lab=WBL}
C {iopin.sym} 60 -380 0 0 {name=p4 lab=WBLB}
C {opin.sym} 60 -340 0 0 {name=p5 lab=RBL}
C {ipin.sym} 60 -300 0 0 {name=p6 lab=VVSS}
C {iopin.sym} 60 -260 0 0 {name=p7 lab=Q}
C {iopin.sym} 60 -220 0 0 {name=p8 lab=QB}
C {iopin.sym} 60 -180 0 0 {name=p9 lab=VDD}
C {iopin.sym} 60 -140 0 0 {name=p10 lab=VSS}
