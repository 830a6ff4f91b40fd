v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {membrane capacitor} 60 -60 0 0 0.4 0.4 {}
T {105 ff, same unit as the bank} 100 40 0 0 0.2 0.2 {layer=8}
N 40 -100 360 -100 {lab=vmem}
N 360 -100 360 -30 {lab=vmem}
N 40 100 360 100 {lab=vss}
N 360 30 360 100 {lab=vss}
C {iopin.sym} 40 -100 0 1 {name=p1 lab=vmem}
C {iopin.sym} 40 100 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
