v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vddv}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=vmem}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=range}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=fire}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M_FIRE_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=p6 lab=vddv}
C {lab_pin.sym} -180 -270 0 1 {name=p7 lab=fire_bar}
C {lab_pin.sym} -180 -300 0 1 {name=p8 lab=vddv}
C {lab_pin.sym} -220 -300 0 0 {name=p9 lab=fire}
T {minimum inverter} -140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M_FIRE_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=p10 lab=fire_bar}
C {lab_pin.sym} -180 -70 0 1 {name=p11 lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=p12 lab=vss}
C {lab_pin.sym} -220 -100 0 0 {name=p13 lab=fire}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M_PASS_P1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=p14 lab=vddv}
C {lab_pin.sym} 120 -370 0 1 {name=p15 lab=pass_pullup}
C {lab_pin.sym} 120 -400 0 1 {name=p16 lab=vddv}
C {lab_pin.sym} 80 -400 0 0 {name=p17 lab=range}
T {passes range while fire low} 160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M_PASS_P2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=p18 lab=pass_pullup}
C {lab_pin.sym} 120 -220 0 1 {name=p19 lab=store}
C {lab_pin.sym} 120 -250 0 1 {name=p20 lab=vddv}
C {lab_pin.sym} 80 -250 0 0 {name=p21 lab=fire}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M_PASS_N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=p22 lab=store}
C {lab_pin.sym} 120 -70 0 1 {name=p23 lab=pass_pulldown}
C {lab_pin.sym} 120 -100 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=p25 lab=fire_bar}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M_PASS_N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=p26 lab=pass_pulldown}
C {lab_pin.sym} 120 80 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 80 50 0 0 {name=p29 lab=range}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M_HOLD_P1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p30 lab=vddv}
C {lab_pin.sym} 420 -370 0 1 {name=p31 lab=hold_pullup}
C {lab_pin.sym} 420 -400 0 1 {name=p32 lab=vddv}
C {lab_pin.sym} 380 -400 0 0 {name=p33 lab=slow}
T {holds while fire high} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M_HOLD_P2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=p34 lab=hold_pullup}
C {lab_pin.sym} 420 -220 0 1 {name=p35 lab=store}
C {lab_pin.sym} 420 -250 0 1 {name=p36 lab=vddv}
C {lab_pin.sym} 380 -250 0 0 {name=p37 lab=fire_bar}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M_HOLD_N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p38 lab=store}
C {lab_pin.sym} 420 -70 0 1 {name=p39 lab=hold_pulldown}
C {lab_pin.sym} 420 -100 0 1 {name=p40 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=p41 lab=fire}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M_HOLD_N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=p42 lab=hold_pulldown}
C {lab_pin.sym} 420 80 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=p44 lab=vss}
C {lab_pin.sym} 380 50 0 0 {name=p45 lab=slow}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M_SLOW_P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=p46 lab=vddv}
C {lab_pin.sym} 720 -270 0 1 {name=p47 lab=slow}
C {lab_pin.sym} 720 -300 0 1 {name=p48 lab=vddv}
C {lab_pin.sym} 680 -300 0 0 {name=p49 lab=store}
T {drives switch gates within 0.5 ns} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M_SLOW_N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=p50 lab=slow}
C {lab_pin.sym} 720 -70 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 680 -100 0 0 {name=p53 lab=store}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M_FAST_P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=p54 lab=vddv}
C {lab_pin.sym} 1020 -270 0 1 {name=p55 lab=fast}
C {lab_pin.sym} 1020 -300 0 1 {name=p56 lab=vddv}
C {lab_pin.sym} 980 -300 0 0 {name=p57 lab=slow}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M_FAST_N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=p58 lab=fast}
C {lab_pin.sym} 1020 -70 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=p60 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=p61 lab=slow}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M_SWITCH_N L=0.25 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=p62 lab=vmem}
C {lab_pin.sym} 120 330 0 1 {name=p63 lab=plate}
C {lab_pin.sym} 120 300 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=p65 lab=slow}
T {lvt, longer l cuts off leakage} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M_SWITCH_P L=0.35 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p66 lab=plate}
C {lab_pin.sym} 420 330 0 1 {name=p67 lab=vmem}
C {lab_pin.sym} 420 300 0 1 {name=p68 lab=vddv}
C {lab_pin.sym} 380 300 0 0 {name=p69 lab=fast}
T {lvt, conducts vmem near trip at ss} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M_RESET L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=p70 lab=plate}
C {lab_pin.sym} 720 330 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=p73 lab=fast}
T {long channel, low leakage in slow range} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C_LOWER[6:0] model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=p74 lab=plate}
C {lab_pin.sym} 100 630 0 0 {name=p75 lab=vss}
T {membrane unit, 105 ff each} 160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 600 0 0 {name=C_UPPER[5:0] model=cap_mim_m3_2 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=p76 lab=vss}
C {lab_pin.sym} 400 630 0 0 {name=p77 lab=plate}
T {stacked, metal4 bottom plate is plate} 460 540 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=C_PLATE value=5f lvs_ignore=open}
C {lab_pin.sym} 1100 270 0 0 {name=p78 lab=plate}
C {lab_pin.sym} 1100 330 0 0 {name=p79 lab=vss}
C {capa.sym} 1200 300 0 0 {name=C_FIRE_BAR value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 270 0 0 {name=p80 lab=fire_bar}
C {lab_pin.sym} 1200 330 0 0 {name=p81 lab=vss}
C {capa.sym} 1300 300 0 0 {name=C_STORE value=1f lvs_ignore=open}
C {lab_pin.sym} 1300 270 0 0 {name=p82 lab=store}
C {lab_pin.sym} 1300 330 0 0 {name=p83 lab=vss}
C {capa.sym} 1400 300 0 0 {name=C_SLOW value=3f lvs_ignore=open}
C {lab_pin.sym} 1400 270 0 0 {name=p84 lab=slow}
C {lab_pin.sym} 1400 330 0 0 {name=p85 lab=vss}
C {capa.sym} 1500 300 0 0 {name=C_FAST value=3f lvs_ignore=open}
C {lab_pin.sym} 1500 270 0 0 {name=p86 lab=fast}
C {lab_pin.sym} 1500 330 0 0 {name=p87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M_FLUSH L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p200 lab=plate}
C {lab_pin.sym} 920 330 0 1 {name=p201 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=p202 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=p203 lab=fire}
T {empties the bank during each pulse, so the} 960 240 0 0 0.2 0.2 {}
T {slow range starts from 0 V like the fast one} 960 260 0 0 0.2 0.2 {}
