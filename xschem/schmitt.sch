v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vddv}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=vout}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=hold}
C {opin.sym} -300 -290 0 0 {name=p6 lab=fire}
C {opin.sym} -300 -260 0 0 {name=p7 lab=spike}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=vddv}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=vout}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=upper}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=vddv}
T {long and weak, limits the static current} 60 -420 0 0 0.2 0.2 {}
T {and sets the falling threshold near 0.3 V} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=upper}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=vout}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=trip}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=vddv}
T {as MP1} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=trip}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=vout}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=lower}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {lvt and wide, rising threshold near 0.55 V} 60 -120 0 0 0.2 0.2 {}
T {so vout needs little headroom above vmem - vth} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=lower}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=vout}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=vss}
T {as MN2} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l17 lab=upper}
C {lab_pin.sym} 380 -320 0 0 {name=l18 lab=trip}
C {lab_pin.sym} 420 -290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -320 0 1 {name=l20 lab=vddv}
T {falling-edge feedback} 460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=feedback}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=trip}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=lower}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vss}
T {rising-edge feedback, short so trip stays light} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN8 L=14 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l63 lab=vddv}
C {lab_pin.sym} 380 -200 0 0 {name=l64 lab=vddv}
C {lab_pin.sym} 420 -170 0 1 {name=l65 lab=feedback}
C {lab_pin.sym} 420 -200 0 1 {name=l66 lab=vss}
T {long series device keeps the feedback weak} 460 -220 0 0 0.2 0.2 {}
T {and the rising threshold low} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l25 lab=vddv}
C {lab_pin.sym} 780 -320 0 0 {name=l26 lab=trip}
C {lab_pin.sym} 820 -290 0 1 {name=l27 lab=fire}
C {lab_pin.sym} 820 -320 0 1 {name=l28 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l29 lab=fire}
C {lab_pin.sym} 780 -180 0 0 {name=l30 lab=trip}
C {lab_pin.sym} 820 -150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -180 0 1 {name=l32 lab=vss}
T {fire driver, about 20 fF of reset gates and latches} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -320 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1220 -290 0 1 {name=l35 lab=series}
C {lab_pin.sym} 1220 -320 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l37 lab=series}
C {lab_pin.sym} 1180 -180 0 0 {name=l38 lab=trip}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 lab=spike}
C {lab_pin.sym} 1220 -180 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l41 lab=spike}
C {lab_pin.sym} 1180 -40 0 0 {name=l42 lab=trip}
C {lab_pin.sym} 1220 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l45 lab=spike}
C {lab_pin.sym} 1380 -40 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 1420 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 -40 0 1 {name=l48 lab=vss}
T {isolation nor on vdd, spike = fire while hold is released} 1260 -370 0 0 0.2 0.2 {}
T {hold covers the power-up of vddv, when trip} 1260 -110 0 0 0.2 0.2 {}
T {charges slowly and fire can read high} 1260 -90 0 0 0.2 0.2 {}
T {series pmos doubled for the flip-flop clock pin and 20 fF} 1260 -250 0 0 0.2 0.2 {}
C {capa.sym} 400 100 0 0 {name=CW1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 70 0 0 {name=l57 lab=trip}
C {lab_pin.sym} 400 130 0 0 {name=l58 lab=vss}
C {capa.sym} 500 100 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 500 70 0 0 {name=l59 lab=fire}
C {lab_pin.sym} 500 130 0 0 {name=l60 lab=vss}
C {capa.sym} 600 100 0 0 {name=CW3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 70 0 0 {name=l61 lab=series}
C {lab_pin.sym} 600 130 0 0 {name=l62 lab=vss}
T {wire loads} 400 40 0 0 0.2 0.2 {}
