v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vddv}
C {iopin.sym} -200 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vmem}
C {iopin.sym} -200 -350 0 0 {name=p4 lab=vout}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=fire}
C {ipin.sym} -200 -290 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vddv}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vmem}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vout}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {published ratio 50, lvt for headroom} 60 -350 0 0 0.2 0.2 {}
T {follower into a floating vout} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MT L=0.4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=vout}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=vddv}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=vclamp}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
T {published ratio 7.5, series clamp} 60 -190 0 0 0.2 0.2 {}
T {gate on vddv holds vclamp below vddv - vth} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MR L=0.63 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=vclamp}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=fire}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=vss}
T {published ratio 0.67} 60 -30 0 0 0.2 0.2 {}
T {weaker than MN, so vout falls only after vmem} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MC L=0.84 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=vmem}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=vclamp}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=discharge}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=vss}
T {published ratio 0.5} 560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l17 lab=discharge}
C {lab_pin.sym} 480 -160 0 0 {name=l18 lab=fire}
C {lab_pin.sym} 520 -130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l20 lab=vss}
T {minimum switch, MC limits the current} 560 -210 0 0 0.2 0.2 {}
T {opens MC between firings, so no dc point} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l21 lab=vmem}
C {lab_pin.sym} 480 20 0 0 {name=l22 lab=fire}
C {lab_pin.sym} 520 50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 20 0 1 {name=l24 lab=vss}
T {reset, empties 0.13 pF in under 1 ns} 560 -30 0 0 0.2 0.2 {}
T {standard vt to keep leakage off vmem} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MHM L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=vmem}
C {lab_pin.sym} -20 180 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l28 lab=vss}
T {hold, minimum size} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=MHO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l29 lab=vout}
C {lab_pin.sym} 480 180 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 520 210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 180 0 1 {name=l32 lab=vss}
T {hold, minimum size} 560 150 0 0 0.2 0.2 {}
C {capa.sym} 900 -300 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 900 -330 0 0 {name=l33 lab=vmem}
C {lab_pin.sym} 900 -270 0 0 {name=l34 lab=vss}
C {capa.sym} 1000 -300 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1000 -330 0 0 {name=l35 lab=vout}
C {lab_pin.sym} 1000 -270 0 0 {name=l36 lab=vss}
C {capa.sym} 1100 -300 0 0 {name=CW3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1100 -330 0 0 {name=l37 lab=vclamp}
C {lab_pin.sym} 1100 -270 0 0 {name=l38 lab=vss}
T {wire loads} 900 -380 0 0 0.2 0.2 {}
