v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep header} 40 -620 0 0 0.5 0.5 {}
T {minimum,} 150 -330 0 0 0.2 0.2 {}
T {passes en while} 150 -315 0 0 0.2 0.2 {}
T {fire is low} 150 -300 0 0 0.2 0.2 {}
T {minimum, the latch} 600 -290 0 0 0.2 0.2 {}
T {loop alone} 600 -275 0 0 0.2 0.2 {}
T {minimum keeper,} 800 -290 0 0 0.2 0.2 {}
T {closes the loop} 800 -275 0 0 0.2 0.2 {}
T {minimum,} 890 -330 0 0 0.2 0.2 {}
T {closes while} 890 -315 0 0 0.2 0.2 {}
T {fire is high} 890 -300 0 0 0.2 0.2 {}
T {wide against the kick} 1440 -290 0 0 0.2 0.2 {}
T {of the fast fire edges,} 1440 -275 0 0 0.2 0.2 {}
T {minimum length, no} 1440 -260 0 0 0.2 0.2 {}
T {channel charge} 1440 -245 0 0 0.2 0.2 {}
T {drives the bias,} 1760 -290 0 0 0.2 0.2 {}
T {the hold gate} 1760 -275 0 0 0.2 0.2 {}
T {and 3 ff} 1760 -260 0 0 0.2 0.2 {}
T {minimum, always on,} 2040 -290 0 0 0.2 0.2 {}
T {isolates ready from} 2040 -275 0 0 0.2 0.2 {}
T {the hold gate} 2040 -260 0 0 0.2 0.2 {}
T {minimum, on} 2480 -290 0 0 0.2 0.2 {}
T {in sleep} 2480 -275 0 0 0.2 0.2 {}
T {holds hold within} 2680 -290 0 0 0.2 0.2 {}
T {100 mv of vdd at wake} 2680 -275 0 0 0.2 0.2 {}
T {ready on top, so} 2480 60 0 0 0.2 0.2 {}
T {the stack node never} 2480 75 0 0 0.2 0.2 {}
T {floats at vss} 2480 90 0 0 0.2 0.2 {}
T {state on top, so the} 3040 -350 0 0 0.2 0.2 {}
T {stack node never} 3040 -335 0 0 0.2 0.2 {}
T {floats at vdd} 3040 -320 0 0 0.2 0.2 {}
T {turn the switch} 3040 -170 0 0 0.2 0.2 {}
T {off in 1 ns} 3040 -155 0 0 0.2 0.2 {}
T {l 3, vddv rises in 1.5 ns,} 3040 230 0 0 0.2 0.2 {}
T {which keeps wake kicks small} 3040 245 0 0 0.2 0.2 {}
T {long, light} 3240 230 0 0 0.2 0.2 {}
T {on fire} 3240 245 0 0 0.2 0.2 {}
T {drop under 5 mv} 3540 -350 0 0 0.2 0.2 {}
T {at 20 ua} 3540 -335 0 0 0.2 0.2 {}
T {on only while the} 3540 230 0 0 0.2 0.2 {}
T {switch is off, pulls} 3540 245 0 0 0.2 0.2 {}
T {vddv down before the} 3540 260 0 0 0.2 0.2 {}
T {bias kicks ready} 3540 275 0 0 0.2 0.2 {}
T {hvt, series, the switch turns off} 2800 -430 0 0 0.2 0.2 {}
T {only once hold blocks a new pulse} 2800 -415 0 0 0.2 0.2 {}
T {long, light} 3380 300 0 0 0.2 0.2 {}
T {hold_bar, minimum, hvt pull-up} 4240 -230 0 0 0.2 0.2 {}
N 160 -150 100 -150 {lab=vss}
N 400 -150 460 -150 {lab=vdd}
N 200 -150 240 -150 {lab=fire_low}
N 360 -150 320 -150 {lab=fire}
N 160 -180 160 -240 {lab=en}
N 160 -240 400 -240 {lab=en}
N 400 -240 400 -180 {lab=en}
N 160 -120 160 -60 {lab=state}
N 160 -60 400 -60 {lab=state}
N 400 -60 400 -120 {lab=state}
N 40 -240 160 -240 {lab=en}
N 400 -60 480 -60 {lab=state}
N 480 -60 540 -60 {lab=state}
N 580 -230 580 -400 {lab=vdd}
N 580 230 580 400 {lab=vss}
N 580 -200 640 -200 {lab=vdd}
N 580 200 640 200 {lab=vss}
N 540 -200 540 -60 {lab=state}
N 540 -60 540 0 {lab=state}
N 540 0 540 200 {lab=state}
N 580 -170 580 0 {lab=state_bar}
N 580 0 580 170 {lab=state_bar}
N 780 -230 780 -400 {lab=vdd}
N 780 230 780 400 {lab=vss}
N 780 -200 840 -200 {lab=vdd}
N 780 200 840 200 {lab=vss}
N 740 -200 740 0 {lab=state_bar}
N 740 0 740 200 {lab=state_bar}
N 780 -170 780 0 {lab=kept}
N 780 0 780 170 {lab=kept}
N 580 0 740 0 {lab=state_bar}
N 900 -150 840 -150 {lab=vss}
N 1140 -150 1200 -150 {lab=vdd}
N 940 -150 980 -150 {lab=fire}
N 1100 -150 1060 -150 {lab=fire_low}
N 900 -180 900 -240 {lab=state}
N 900 -240 1140 -240 {lab=state}
N 1140 -240 1140 -180 {lab=state}
N 900 -120 900 -60 {lab=kept}
N 900 -60 1140 -60 {lab=kept}
N 1140 -60 1140 -120 {lab=kept}
N 780 0 840 0 {lab=kept}
N 840 0 840 -60 {lab=kept}
N 840 -60 900 -60 {lab=kept}
N 1420 -230 1420 -400 {lab=vdd}
N 1420 230 1420 400 {lab=vss}
N 1420 -200 1480 -200 {lab=vdd}
N 1420 200 1480 200 {lab=vss}
N 1380 -200 1380 0 {lab=fire}
N 1380 0 1380 200 {lab=fire}
N 1420 -170 1420 0 {lab=fire_low}
N 1420 0 1420 170 {lab=fire_low}
N 1340 0 1380 0 {lab=fire}
N 1420 0 1540 0 {lab=fire_low}
N 1540 0 1560 0 {lab=fire_low}
N 1740 -230 1740 -400 {lab=vdd}
N 1740 230 1740 400 {lab=vss}
N 1740 -200 1800 -200 {lab=vdd}
N 1740 200 1800 200 {lab=vss}
N 1700 -200 1700 0 {lab=state_bar}
N 1700 0 1700 200 {lab=state_bar}
N 1740 -170 1740 0 {lab=awake}
N 1740 0 1740 170 {lab=awake}
N 1660 0 1700 0 {lab=state_bar}
N 2020 -230 2020 -400 {lab=vdd}
N 2020 230 2020 400 {lab=vss}
N 2020 -200 2080 -200 {lab=vdd}
N 2020 200 2080 200 {lab=vss}
N 1980 -200 1980 0 {lab=ready}
N 1980 0 1980 200 {lab=ready}
N 2020 -170 2020 0 {lab=ready_low}
N 2020 0 2020 170 {lab=ready_low}
N 1940 0 1980 0 {lab=ready}
N 2220 -230 2220 -400 {lab=vdd}
N 2220 230 2220 400 {lab=vss}
N 2220 -200 2280 -200 {lab=vdd}
N 2220 200 2280 200 {lab=vss}
N 2180 -200 2180 0 {lab=ready_low}
N 2180 0 2180 200 {lab=ready_low}
N 2220 -170 2220 0 {lab=ready_high}
N 2220 0 2220 170 {lab=ready_high}
N 2020 0 2180 0 {lab=ready_low}
N 2460 -230 2460 -400 {lab=vdd}
N 2460 -200 2520 -200 {lab=vdd}
N 2660 -230 2660 -400 {lab=vdd}
N 2660 -200 2720 -200 {lab=vdd}
N 2460 100 2520 100 {lab=vss}
N 2460 260 2520 260 {lab=vss}
N 2460 290 2460 400 {lab=vss}
N 2460 -170 2460 -120 {lab=hold}
N 2460 -120 2660 -120 {lab=hold}
N 2660 -120 2660 -170 {lab=hold}
N 2460 -120 2460 70 {lab=hold}
N 2460 130 2460 230 {lab=hold_stack}
N 2220 0 2380 0 {lab=ready_high}
N 2380 0 2380 100 {lab=ready_high}
N 2380 100 2420 100 {lab=ready_high}
N 2380 0 2380 -60 {lab=ready_high}
N 2380 -60 2600 -60 {lab=ready_high}
N 2600 -60 2600 -200 {lab=ready_high}
N 2600 -200 2620 -200 {lab=ready_high}
N 1740 0 1800 0 {lab=awake}
N 1800 0 1820 0 {lab=awake}
N 2380 -200 2420 -200 {lab=awake}
N 2380 260 2420 260 {lab=awake}
N 2660 -120 2740 -120 {lab=hold}
N 2740 -120 2780 -120 {lab=hold}
N 3020 -400 3020 -380 {lab=vdd}
N 3020 -320 3020 -290 {lab=sleep_rail}
N 3020 -230 3020 -170 {lab=sleep_stack}
N 3020 -260 3080 -260 {lab=vdd}
N 3020 -140 3080 -140 {lab=vdd}
N 3020 200 3080 200 {lab=vss}
N 3020 230 3020 400 {lab=vss}
N 3220 200 3280 200 {lab=vss}
N 3220 230 3220 400 {lab=vss}
N 3020 -110 3020 100 {lab=sleep}
N 3020 100 3220 100 {lab=sleep}
N 3220 100 3220 170 {lab=sleep}
N 3020 100 3020 170 {lab=sleep}
N 2940 -260 2980 -260 {lab=state}
N 2940 -140 2980 -140 {lab=fire}
N 2940 200 2980 200 {lab=state}
N 3140 200 3180 200 {lab=fire}
N 3520 -290 3520 -400 {lab=vdd}
N 3520 230 3520 400 {lab=vss}
N 3520 -260 3580 -260 {lab=vdd}
N 3520 200 3580 200 {lab=vss}
N 3220 100 3360 100 {lab=sleep}
N 3360 100 3380 100 {lab=sleep}
N 3380 100 3440 100 {lab=sleep}
N 3440 100 3440 -260 {lab=sleep}
N 3440 -260 3480 -260 {lab=sleep}
N 3440 100 3440 200 {lab=sleep}
N 3440 200 3480 200 {lab=sleep}
N 3520 -230 3520 0 {lab=vddv}
N 3520 0 3520 170 {lab=vddv}
N 3520 0 3640 0 {lab=vddv}
N 3640 0 3700 0 {lab=vddv}
N 40 -400 580 -400 {lab=vdd}
N 580 -400 780 -400 {lab=vdd}
N 780 -400 1420 -400 {lab=vdd}
N 1420 -400 1740 -400 {lab=vdd}
N 1740 -400 2020 -400 {lab=vdd}
N 2020 -400 2220 -400 {lab=vdd}
N 2220 -400 2460 -400 {lab=vdd}
N 2460 -400 2660 -400 {lab=vdd}
N 2660 -400 3020 -400 {lab=vdd}
N 3020 -400 3520 -400 {lab=vdd}
N 3520 -400 3700 -400 {lab=vdd}
N 40 400 580 400 {lab=vss}
N 580 400 780 400 {lab=vss}
N 780 400 1420 400 {lab=vss}
N 1420 400 1740 400 {lab=vss}
N 1740 400 2020 400 {lab=vss}
N 2020 400 2220 400 {lab=vss}
N 2220 400 2460 400 {lab=vss}
N 2460 400 3020 400 {lab=vss}
N 3020 400 3220 400 {lab=vss}
N 3220 400 3360 400 {lab=vss}
N 3360 400 3520 400 {lab=vss}
N 3520 400 3700 400 {lab=vss}
N 3640 30 3640 0 {lab=vddv}
N 3640 90 3640 110 {lab=vss}
N 3380 130 3380 100 {lab=sleep}
N 3380 190 3380 210 {lab=vss}
N 1800 30 1800 0 {lab=awake}
N 1800 90 1800 110 {lab=vss}
N 2740 -90 2740 -120 {lab=hold}
N 2740 -30 2740 -10 {lab=vss}
N 480 -30 480 -60 {lab=state}
N 480 30 480 50 {lab=vss}
N 1540 30 1540 0 {lab=fire_low}
N 1540 90 1540 110 {lab=vss}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=en}
C {ipin.sym} 40 520 0 0 {name=p4 lab=fire}
C {ipin.sym} 40 560 0 0 {name=p5 lab=ready}
C {iopin.sym} 3700 0 0 0 {name=p6 lab=vddv}
C {opin.sym} 3700 -480 0 0 {name=p7 lab=awake}
C {opin.sym} 2780 -120 0 0 {name=p8 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 180 -150 0 1 {name=Mpassn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 -150 0 0 {name=Mpassp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 100 -150 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 460 -150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 240 -150 0 1 {name=l3 lab=fire_low}
C {lab_pin.sym} 320 -150 0 0 {name=l4 lab=fire}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 -200 0 0 {name=Mloopp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=Mloopn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 640 200 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -200 0 0 {name=Mkeepp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=Mkeepn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 -200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 840 200 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 660 0 0 1 {name=l9 lab=state_bar}
C {lab_wire.sym} 460 -60 0 1 {name=l10 lab=state}
C {sky130_fd_pr/nfet_01v8.sym} 920 -150 0 1 {name=Mclosen
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -150 0 0 {name=Mclosep
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 840 -150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1200 -150 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 980 -150 0 1 {name=l13 lab=fire}
C {lab_pin.sym} 1060 -150 0 0 {name=l14 lab=fire_low}
C {lab_wire.sym} 1020 -240 0 1 {name=l15 lab=state}
C {lab_wire.sym} 810 0 0 1 {name=l16 lab=kept}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -200 0 0 {name=Mfirep
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mfiren
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l19 lab=fire}
C {lab_pin.sym} 1560 0 0 1 {name=l20 lab=fire_low}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 -200 0 0 {name=Mawakep
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 200 0 0 {name=Mawaken
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -200 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1800 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l23 lab=state_bar}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=Mreadylowp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mreadylown
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2080 -200 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 2080 200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=ready}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -200 0 0 {name=Mreadyhighp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Mreadyhighn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2280 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2280 200 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 2100 0 0 1 {name=l29 lab=ready_low}
C {lab_wire.sym} 2300 0 0 1 {name=l30 lab=ready_high}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2440 -200 0 0 {name=Mholdpa
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 -200 0 0 {name=Mholdpb
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=Mholdna
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2440 260 0 0 {name=Mholdnb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2720 -200 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2520 100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2520 260 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 2460 150 0 1 {name=l35 lab=hold_stack}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=awake}
C {lab_pin.sym} 2380 -200 0 0 {name=l37 lab=awake}
C {lab_pin.sym} 2380 260 0 0 {name=l38 lab=awake}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -260 0 0 {name=Msleeppa
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -140 0 0 {name=Msleeppb
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=Msleepna
W=0.42
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=Msleepnb
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 3020 -200 0 1 {name=l39 lab=sleep_stack}
C {lab_pin.sym} 3080 -260 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 3080 -140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 3080 200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3280 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2940 -260 0 0 {name=l44 lab=state}
C {lab_pin.sym} 2940 -140 0 0 {name=l45 lab=fire}
C {lab_pin.sym} 2940 200 0 0 {name=l46 lab=state}
C {lab_pin.sym} 3140 200 0 0 {name=l47 lab=fire}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -260 0 0 {name=Mswitch
W=24
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=Mdischarge
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3580 -260 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 3580 200 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 3300 100 0 1 {name=l50 lab=sleep}
C {capa.sym} 3640 60 0 0 {name=C1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 3640 110 0 1 {name=l51 lab=vss}
C {capa.sym} 3380 160 0 0 {name=C2
value=3f
lvs_ignore=open}
C {lab_pin.sym} 3380 210 0 1 {name=l52 lab=vss}
C {capa.sym} 1800 60 0 0 {name=C3
value=3f
lvs_ignore=open}
C {lab_pin.sym} 1800 110 0 1 {name=l53 lab=vss}
C {capa.sym} 2740 -60 0 0 {name=C4
value=3f
lvs_ignore=open}
C {lab_pin.sym} 2740 -10 0 1 {name=l54 lab=vss}
C {capa.sym} 480 0 0 0 {name=C5
value=1f
lvs_ignore=open}
C {lab_pin.sym} 480 50 0 1 {name=l55 lab=vss}
C {capa.sym} 1540 60 0 0 {name=C6
value=1f
lvs_ignore=open}
C {lab_pin.sym} 1540 110 0 1 {name=l56 lab=vss}
N 3020 -350 3080 -350 {lab=vdd}
N 2940 -350 2980 -350 {lab=hold_bar}
N 3360 100 3360 230 {lab=sleep}
N 3360 290 3360 400 {lab=vss}
N 3360 260 3400 260 {lab=vss}
N 3300 260 3320 260 {lab=hold_bar}
N 4180 -320 4180 -290 {lab=vdd}
N 4180 -230 4180 0 {lab=hold_bar}
N 4180 0 4180 170 {lab=hold_bar}
N 4180 230 4180 260 {lab=vss}
N 4100 -260 4140 -260 {lab=hold}
N 4100 -260 4100 -30 {lab=hold}
N 4100 -30 4100 200 {lab=hold}
N 4100 200 4140 200 {lab=hold}
N 4060 -30 4100 -30 {lab=hold}
N 4180 -260 4220 -260 {lab=vdd}
N 4180 200 4220 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -350 0 0 {name=Msleeppc
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3340 260 0 0 {name=Msleepnc
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4160 -260 0 0 {name=Mholdbarp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4160 200 0 0 {name=Mholdbarn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 -350 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 2940 -350 0 0 {name=l302 lab=hold_bar}
C {lab_pin.sym} 3400 260 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3300 260 0 0 {name=l304 lab=hold_bar}
C {lab_pin.sym} 4180 -320 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 4180 260 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 4060 -30 0 0 {name=l307 lab=hold}
C {lab_pin.sym} 4220 -260 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 4220 200 0 1 {name=l309 lab=vss}
C {lab_wire.sym} 4180 0 0 1 {name=l320 lab=hold_bar}
C {lab_wire.sym} 3020 -305 0 1 {name=l330 lab=sleep_rail}
