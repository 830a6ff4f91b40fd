v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vddv lab=vddv}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p_awake lab=awake}
C {opin.sym} -400 -320 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} -400 -300 0 0 {name=p_ready lab=ready}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak inversion at 0.5 ua} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mdegenerate W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {four units, loop gain near 0.4} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=Rreference L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 110 kohm, 55 mv at 0.5 ua} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mmirror W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, runs from 0.9 v} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mload W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches mmirror} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mcopy W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {copy of mdiode, 0.5 ua} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mcascode W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak diode, mirror vsg plus 0.2 v} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mkick W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls pbias down while kick is high} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=Mtimer W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {charges the timer from the reference} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=Ctimer W=5 L=5 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {kick lasts 15 to 30 ns} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Mreset W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {empties the timer within 10 ns} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 260 0 0 {name=Msleepp W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {always on, long for leakage} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Msleepn W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always on, long for leakage} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mkickp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {kick follows vddv at power-up} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mkickn W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, limits crowbar current} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mreadyp W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slow, no ready glitch at power-up} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Mreadyn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds ready low at power-up} 1160 570 0 0 0.2 0.2 {}
C {capa.sym} 0 -600 0 0 {name=C1 value=2f lvs_ignore=open}
C {capa.sym} 120 -600 0 0 {name=C2 value=2f lvs_ignore=open}
C {capa.sym} 240 -600 0 0 {name=C3 value=3f lvs_ignore=open}
C {capa.sym} 360 -600 0 0 {name=C4 value=1f lvs_ignore=open}
C {capa.sym} 480 -600 0 0 {name=C5 value=1f lvs_ignore=open}
C {capa.sym} 600 -600 0 0 {name=C6 value=2f lvs_ignore=open}
C {capa.sym} 720 -600 0 0 {name=C7 value=1f lvs_ignore=open}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=sense}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 600 -30 0 1 {name=l8 lab=sense}
C {lab_pin.sym} 600 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vddv}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vddv}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vddv}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vddv}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vbpc}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vddv}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vddv}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=vddv}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 620 290 0 1 {name=l33 lab=timer}
C {lab_pin.sym} 620 260 0 1 {name=l34 lab=vddv}
C {lab_pin.sym} 900 230 0 1 {name=l35 lab=timer}
C {lab_pin.sym} 900 290 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=timer}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=sleep}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=awake}
C {lab_pin.sym} 1520 290 0 1 {name=l43 lab=sleep}
C {lab_pin.sym} 1520 260 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=sleep}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=awake}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 320 490 0 1 {name=l49 lab=vddv}
C {lab_pin.sym} 280 520 0 0 {name=l50 lab=timer}
C {lab_pin.sym} 320 550 0 1 {name=l51 lab=kick}
C {lab_pin.sym} 320 520 0 1 {name=l52 lab=vddv}
C {lab_pin.sym} 620 490 0 1 {name=l53 lab=kick}
C {lab_pin.sym} 580 520 0 0 {name=l54 lab=timer}
C {lab_pin.sym} 620 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 920 490 0 1 {name=l57 lab=vddv}
C {lab_pin.sym} 880 520 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 920 550 0 1 {name=l59 lab=ready}
C {lab_pin.sym} 920 520 0 1 {name=l60 lab=vddv}
C {lab_pin.sym} 1220 490 0 1 {name=l61 lab=ready}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=kick}
C {lab_pin.sym} 1220 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 0 -630 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 0 -570 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 120 -630 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 120 -570 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 240 -630 0 0 {name=l69 lab=vbpc}
C {lab_pin.sym} 240 -570 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 360 -630 0 0 {name=l71 lab=timer}
C {lab_pin.sym} 360 -570 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 480 -630 0 0 {name=l73 lab=kick}
C {lab_pin.sym} 480 -570 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 600 -630 0 0 {name=l75 lab=ready}
C {lab_pin.sym} 600 -570 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 720 -630 0 0 {name=l77 lab=sleep}
C {lab_pin.sym} 720 -570 0 0 {name=l78 lab=vss}
