v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -340 0 0 {name=p_fire lab=fire}
C {ipin.sym} -400 -320 0 0 {name=p_ready lab=ready}
C {iopin.sym} -400 -300 0 0 {name=p_vddv lab=vddv}
C {opin.sym} -400 -280 0 0 {name=p_awake lab=awake}
C {opin.sym} -400 -260 0 0 {name=p_hold lab=hold}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Mswitch W=24 L=0.15 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {drop under 5 mv at 20 ua} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mdischarge W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {empties 300 ff within 100 ns} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=Mfirep W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {always on, long for leakage} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mfiren W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always on, long for leakage} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mpassn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum pass gate} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mpassp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum pass gate} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mkeepn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum keeper gate} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=Mkeepp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum keeper gate} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 260 0 0 {name=Msleepp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {turns the switch off in 1 ns} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=Msleepn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {turns the switch on in 1 ns} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 260 0 0 {name=Mawakep W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {drives bias, nand and keeper} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=Mawaken W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives bias, nand and keeper} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 520 0 0 {name=Mholdpa W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {always on, long for leakage} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 520 0 0 {name=Mholdpb W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {always on, long for leakage} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mholdna W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always on, long for leakage} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Mholdnb W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always on, long for leakage} 860 570 0 0 0.2 0.2 {}
C {capa.sym} 0 -600 0 0 {name=C1 value=5f lvs_ignore=open}
C {capa.sym} 120 -600 0 0 {name=C2 value=3f lvs_ignore=open}
C {capa.sym} 240 -600 0 0 {name=C3 value=3f lvs_ignore=open}
C {capa.sym} 360 -600 0 0 {name=C4 value=3f lvs_ignore=open}
C {capa.sym} 480 -600 0 0 {name=C5 value=1f lvs_ignore=open}
C {capa.sym} 600 -600 0 0 {name=C6 value=1f lvs_ignore=open}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sleep}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vddv}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vddv}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=sleep}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=fire}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=fire_low}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=fire_low}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=fire}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=en}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=fire_low}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=latch}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=en}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=fire}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=latch}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=awake}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=fire}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=latch}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=awake}
C {lab_pin.sym} 280 260 0 0 {name=l29 lab=fire_low}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=latch}
C {lab_pin.sym} 320 260 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l33 lab=latch}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=sleep}
C {lab_pin.sym} 620 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l36 lab=sleep}
C {lab_pin.sym} 880 260 0 0 {name=l37 lab=latch}
C {lab_pin.sym} 920 290 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=sleep}
C {lab_pin.sym} 1220 290 0 1 {name=l42 lab=awake}
C {lab_pin.sym} 1220 260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l44 lab=awake}
C {lab_pin.sym} 1480 260 0 0 {name=l45 lab=sleep}
C {lab_pin.sym} 1520 290 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=awake}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=hold}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 320 490 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l53 lab=ready}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=hold}
C {lab_pin.sym} 320 520 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 620 490 0 1 {name=l56 lab=hold}
C {lab_pin.sym} 580 520 0 0 {name=l57 lab=awake}
C {lab_pin.sym} 620 550 0 1 {name=l58 lab=stack}
C {lab_pin.sym} 620 520 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 490 0 1 {name=l60 lab=stack}
C {lab_pin.sym} 880 520 0 0 {name=l61 lab=ready}
C {lab_pin.sym} 920 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 0 -630 0 0 {name=l64 lab=vddv}
C {lab_pin.sym} 0 -570 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 120 -630 0 0 {name=l66 lab=sleep}
C {lab_pin.sym} 120 -570 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 240 -630 0 0 {name=l68 lab=awake}
C {lab_pin.sym} 240 -570 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 360 -630 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 360 -570 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 480 -630 0 0 {name=l72 lab=latch}
C {lab_pin.sym} 480 -570 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 600 -630 0 0 {name=l74 lab=fire_low}
C {lab_pin.sym} 600 -570 0 0 {name=l75 lab=vss}
