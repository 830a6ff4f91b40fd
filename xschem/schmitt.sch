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
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l25 lab=vddv}
C {lab_pin.sym} 780 -320 0 0 {name=l26 lab=trip}
C {lab_pin.sym} 820 -290 0 1 {name=l27 lab=set}
C {lab_pin.sym} 820 -320 0 1 {name=l28 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l29 lab=set}
C {lab_pin.sym} 780 -180 0 0 {name=l30 lab=trip}
C {lab_pin.sym} 820 -150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -180 0 1 {name=l32 lab=vss}
T {sets the pulse latch} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -320 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1220 -290 0 1 {name=l35 lab=series}
C {lab_pin.sym} 1220 -320 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l37 lab=series}
C {lab_pin.sym} 1180 -180 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 lab=spike}
C {lab_pin.sym} 1220 -180 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l41 lab=spike}
C {lab_pin.sym} 1180 -40 0 0 {name=l42 lab=idle}
C {lab_pin.sym} 1220 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l45 lab=spike}
C {lab_pin.sym} 1380 -40 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 1420 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 -40 0 1 {name=l48 lab=vss}
T {isolation nor on vdd, spike = fire while hold is released} 1260 -370 0 0 0.2 0.2 {}
T {hold covers the power-up of vddv, when} 1260 -110 0 0 0.2 0.2 {}
T {the pulse latch can start set} 1260 -90 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lmp90 lab=vddv}
C {lab_pin.sym} -20 300 0 0 {name=lmp91 lab=held}
C {lab_pin.sym} 20 330 0 1 {name=lmp92 lab=between}
C {lab_pin.sym} 20 300 0 1 {name=lmp93 lab=vddv}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP10 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=lmp100 lab=between}
C {lab_pin.sym} -20 440 0 0 {name=lmp101 lab=expired}
C {lab_pin.sym} 20 470 0 1 {name=lmp102 lab=fire}
C {lab_pin.sym} 20 440 0 1 {name=lmp103 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=lmn90 lab=fire}
C {lab_pin.sym} 180 440 0 0 {name=lmn91 lab=held}
C {lab_pin.sym} 220 470 0 1 {name=lmn92 lab=vss}
C {lab_pin.sym} 220 440 0 1 {name=lmn93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=lmn100 lab=fire}
C {lab_pin.sym} 380 440 0 0 {name=lmn101 lab=expired}
C {lab_pin.sym} 420 470 0 1 {name=lmn102 lab=vss}
C {lab_pin.sym} 420 440 0 1 {name=lmn103 lab=vss}
T {pulse latch, nor of held and expired drives fire} -40 250 0 0 0.2 0.2 {}
T {fire drives about 20 fF of reset gates and latches} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=lmp110 lab=vddv}
C {lab_pin.sym} 580 300 0 0 {name=lmp111 lab=fire}
C {lab_pin.sym} 620 330 0 1 {name=lmp112 lab=across}
C {lab_pin.sym} 620 300 0 1 {name=lmp113 lab=vddv}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=lmp120 lab=across}
C {lab_pin.sym} 580 440 0 0 {name=lmp121 lab=set}
C {lab_pin.sym} 620 470 0 1 {name=lmp122 lab=held}
C {lab_pin.sym} 620 440 0 1 {name=lmp123 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=lmn110 lab=held}
C {lab_pin.sym} 780 440 0 0 {name=lmn111 lab=fire}
C {lab_pin.sym} 820 470 0 1 {name=lmn112 lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=lmn113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=lmn120 lab=held}
C {lab_pin.sym} 980 440 0 0 {name=lmn121 lab=set}
C {lab_pin.sym} 1020 470 0 1 {name=lmn122 lab=vss}
C {lab_pin.sym} 1020 440 0 1 {name=lmn123 lab=vss}
T {second nor, a short set still latches a full pulse} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP13 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=lmp130 lab=vddv}
C {lab_pin.sym} -20 700 0 0 {name=lmp131 lab=fire}
C {lab_pin.sym} 20 730 0 1 {name=lmp132 lab=late1}
C {lab_pin.sym} 20 700 0 1 {name=lmp133 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN13 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=lmn130 lab=late1}
C {lab_pin.sym} -20 840 0 0 {name=lmn131 lab=fire}
C {lab_pin.sym} 20 870 0 1 {name=lmn132 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=lmn133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=MP14 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=lmp140 lab=vddv}
C {lab_pin.sym} 230 700 0 0 {name=lmp141 lab=late1}
C {lab_pin.sym} 270 730 0 1 {name=lmp142 lab=late2}
C {lab_pin.sym} 270 700 0 1 {name=lmp143 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 250 840 0 0 {name=MN14 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 810 0 1 {name=lmn140 lab=late2}
C {lab_pin.sym} 230 840 0 0 {name=lmn141 lab=late1}
C {lab_pin.sym} 270 870 0 1 {name=lmn142 lab=vss}
C {lab_pin.sym} 270 840 0 1 {name=lmn143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MP15 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=lmp150 lab=vddv}
C {lab_pin.sym} 480 700 0 0 {name=lmp151 lab=late2}
C {lab_pin.sym} 520 730 0 1 {name=lmp152 lab=late3}
C {lab_pin.sym} 520 700 0 1 {name=lmp153 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=MN15 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=lmn150 lab=late3}
C {lab_pin.sym} 480 840 0 0 {name=lmn151 lab=late2}
C {lab_pin.sym} 520 870 0 1 {name=lmn152 lab=vss}
C {lab_pin.sym} 520 840 0 1 {name=lmn153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 700 0 0 {name=MP16 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 670 0 1 {name=lmp160 lab=vddv}
C {lab_pin.sym} 730 700 0 0 {name=lmp161 lab=late3}
C {lab_pin.sym} 770 730 0 1 {name=lmp162 lab=expired}
C {lab_pin.sym} 770 700 0 1 {name=lmp163 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 750 840 0 0 {name=MN16 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 810 0 1 {name=lmn160 lab=expired}
C {lab_pin.sym} 730 840 0 0 {name=lmn161 lab=late3}
C {lab_pin.sym} 770 870 0 1 {name=lmn162 lab=vss}
C {lab_pin.sym} 770 840 0 1 {name=lmn163 lab=vss}
T {four long inverters time the pulse, about 6 ns at typical} -40 640 0 0 0.2 0.2 {}
T {and long enough to empty the membrane and the bank} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=lmp170 lab=vddv}
C {lab_pin.sym} 1080 700 0 0 {name=lmp171 lab=fire}
C {lab_pin.sym} 1120 730 0 1 {name=lmp172 lab=idle}
C {lab_pin.sym} 1120 700 0 1 {name=lmp173 lab=vddv}
C {sky130_fd_pr/nfet_01v8.sym} 1100 840 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=lmn170 lab=idle}
C {lab_pin.sym} 1080 840 0 0 {name=lmn171 lab=fire}
C {lab_pin.sym} 1120 870 0 1 {name=lmn172 lab=vss}
C {lab_pin.sym} 1120 840 0 1 {name=lmn173 lab=vss}
T {idle is the complement of fire for the output nor} 1060 640 0 0 0.2 0.2 {}
C {capa.sym} 700 100 0 0 {name=CW4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 700 70 0 0 {name=l67 lab=held}
C {lab_pin.sym} 700 130 0 0 {name=l68 lab=vss}
C {capa.sym} 800 100 0 0 {name=CW5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 70 0 0 {name=l69 lab=set}
C {lab_pin.sym} 800 130 0 0 {name=l70 lab=vss}
