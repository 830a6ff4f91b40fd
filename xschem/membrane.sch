v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vmem}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p3 lab=vmem}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=vss}
T {105 ff, same unit as the bank} 60 -60 0 0 0.2 0.2 {}
