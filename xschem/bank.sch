v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitor bank} 60 30 0 0 0.4 0.4 {}
T {minimum inverter} 200 360 0 0 0.2 0.2 {layer=8}
T {minimum, fire} 50 530 0 0 0.2 0.2 {layer=8}
T {inverter for the} 50 545 0 0 0.2 0.2 {layer=8}
T {latch clocks} 50 560 0 0 0.2 0.2 {layer=8}
T {passes range while fire low} 560 140 0 0 0.2 0.2 {layer=8}
T {minimum, fire at the rail, so} 560 260 0 0 0.2 0.2 {layer=8}
T {pass_pullup follows vddv in sleep} 560 275 0 0 0.2 0.2 {layer=8}
T {minimum, input gated} 560 410 0 0 0.2 0.2 {layer=8}
T {while fire is high} 560 425 0 0 0.2 0.2 {layer=8}
T {minimum, range input gate only} 560 530 0 0 0.2 0.2 {layer=8}
T {holds while fire high} 1000 140 0 1 0.2 0.2 {layer=8}
T {keeper on while fire is high, three times} 1000 260 0 1 0.2 0.2 {layer=8}
T {minimum to hold hold_pullup under vdd + 0.1 V} 1000 275 0 1 0.2 0.2 {layer=8}
T {minimum, keeper on} 1000 410 0 1 0.2 0.2 {layer=8}
T {while fire is high} 1000 425 0 1 0.2 0.2 {layer=8}
T {minimum, keeper feedback} 1000 530 0 1 0.2 0.2 {layer=8}
T {drives switch gates within 0.5 ns} 1340 200 0 0 0.2 0.2 {layer=8}
T {drives the switch gates} 1340 470 0 0 0.2 0.2 {layer=8}
T {and the keeper} 1340 485 0 0 0.2 0.2 {layer=8}
T {twice the nmos,} 1640 200 0 0 0.2 0.2 {layer=8}
T {drives the switch gates} 1640 215 0 0 0.2 0.2 {layer=8}
T {drives the switch gates} 1640 470 0 0 0.2 0.2 {layer=8}
T {and the plate reset} 1640 485 0 0 0.2 0.2 {layer=8}
T {long channel, low leakage} 1980 430 0 0 0.2 0.2 {layer=8}
T {in slow range} 1980 445 0 0 0.2 0.2 {layer=8}
T {empties the bank during each pulse} 2280 430 0 0 0.2 0.2 {layer=8}
T {of the slow range, so it starts} 2280 445 0 0 0.2 0.2 {layer=8}
T {from 0 V like the fast one} 2280 460 0 0 0.2 0.2 {layer=8}
T {membrane unit, 105 ff each} 2640 470 0 0 0.2 0.2 {layer=8}
T {stacked, metal4 bottom} 2860 470 0 0 0.2 0.2 {layer=8}
T {plate is plate} 2860 485 0 0 0.2 0.2 {layer=8}
T {lvt, conducts vmem} 3260 245 0 0 0.2 0.2 {layer=8}
T {near trip at ss} 3260 260 0 0 0.2 0.2 {layer=8}
T {lvt, longer l} 3560 260 0 0 0.2 0.2 {layer=8}
T {cuts off leakage} 3560 275 0 0 0.2 0.2 {layer=8}
T {minimum, holds the plate} 2150 470 0 0 0.2 0.2 {layer=8}
T {at vss while asleep} 2150 485 0 0 0.2 0.2 {layer=8}
T {flush gate, fire only in the slow range} 1900 700 0 0 0.25 0.25 {}
T {minimum nor, series pmos doubled} 2040 800 0 0 0.2 0.2 {layer=8}
T {minimum nor, series pmos doubled} 2040 920 0 0 0.2 0.2 {layer=8}
T {minimum} 1860 1180 0 0 0.2 0.2 {layer=8}
T {minimum} 2280 1180 0 0 0.2 0.2 {layer=8}
N 40 400 110 400 {lab=fire}
N 110 330 140 330 {lab=fire}
N 110 330 110 400 {lab=fire}
N 110 400 110 470 {lab=fire}
N 110 470 140 470 {lab=fire}
N 180 270 180 300 {lab=vddv}
N 180 360 180 400 {lab=fire_bar}
N 180 400 180 440 {lab=fire_bar}
N 180 400 300 400 {lab=fire_bar}
N 180 470 200 470 {lab=vss}
N 200 470 200 500 {lab=vss}
N 180 500 200 500 {lab=vss}
N 180 500 180 640 {lab=vss}
N 40 110 400 110 {lab=range}
N 480 110 500 110 {lab=fire}
N 400 110 400 230 {lab=range}
N 400 230 400 500 {lab=range}
N 400 500 500 500 {lab=range}
N 400 230 500 230 {lab=range}
N 480 380 500 380 {lab=fire_bar}
N 540 0 540 80 {lab=vddv}
N 540 140 540 200 {lab=pass_pullup}
N 540 260 540 300 {lab=store}
N 540 300 540 350 {lab=store}
N 540 380 600 380 {lab=vss}
N 540 410 540 470 {lab=pass_pulldown}
N 540 500 560 500 {lab=vss}
N 560 500 560 530 {lab=vss}
N 540 530 560 530 {lab=vss}
N 540 530 540 640 {lab=vss}
N 1020 0 1020 80 {lab=vddv}
N 1020 140 1020 200 {lab=hold_pullup}
N 1020 260 1020 300 {lab=store}
N 1020 300 1020 320 {lab=store}
N 1020 320 1020 350 {lab=store}
N 900 380 1020 380 {lab=vss}
N 1020 410 1020 470 {lab=hold_pulldown}
N 1000 500 1020 500 {lab=vss}
N 1000 500 1000 530 {lab=vss}
N 1000 530 1020 530 {lab=vss}
N 1020 530 1020 640 {lab=vss}
N 1060 110 1100 110 {lab=slow}
N 1060 230 1100 230 {lab=fire_bar}
N 1060 380 1100 380 {lab=fire}
N 1060 500 1100 500 {lab=slow}
N 540 300 1020 300 {lab=store}
N 1020 320 1180 320 {lab=store}
N 1180 320 1240 320 {lab=store}
N 1240 170 1280 170 {lab=store}
N 1240 170 1240 320 {lab=store}
N 1240 320 1240 440 {lab=store}
N 1240 440 1280 440 {lab=store}
N 1320 0 1320 140 {lab=vddv}
N 1320 200 1320 300 {lab=slow}
N 1320 300 1320 410 {lab=slow}
N 1320 440 1340 440 {lab=vss}
N 1340 440 1340 470 {lab=vss}
N 1320 470 1340 470 {lab=vss}
N 1320 470 1320 640 {lab=vss}
N 1540 170 1580 170 {lab=slow}
N 1540 170 1540 300 {lab=slow}
N 1540 300 1540 440 {lab=slow}
N 1540 440 1580 440 {lab=slow}
N 1620 0 1620 140 {lab=vddv}
N 1620 200 1620 300 {lab=fast}
N 1620 300 1620 410 {lab=fast}
N 1620 440 1640 440 {lab=vss}
N 1640 440 1640 470 {lab=vss}
N 1620 470 1640 470 {lab=vss}
N 1620 470 1620 640 {lab=vss}
N 1320 300 1480 300 {lab=slow}
N 1480 300 1540 300 {lab=slow}
N 1620 300 1880 300 {lab=fast}
N 1880 60 1880 300 {lab=fast}
N 1880 300 1880 400 {lab=fast}
N 1880 400 1920 400 {lab=fast}
N 1960 300 1960 370 {lab=plate}
N 1960 300 2120 300 {lab=plate}
N 2120 300 2260 300 {lab=plate}
N 2260 300 2620 300 {lab=plate}
N 2620 300 2840 300 {lab=plate}
N 2840 300 3120 300 {lab=plate}
N 1960 400 1980 400 {lab=vss}
N 1980 400 1980 430 {lab=vss}
N 1960 430 1980 430 {lab=vss}
N 1960 430 1960 640 {lab=vss}
N 2180 400 2220 400 {lab=fire}
N 2260 300 2260 370 {lab=plate}
N 2260 400 2280 400 {lab=vss}
N 2280 400 2280 430 {lab=vss}
N 2260 430 2280 430 {lab=vss}
N 2260 430 2260 640 {lab=vss}
N 2620 300 2620 390 {lab=plate}
N 2620 450 2620 640 {lab=vss}
N 2840 300 2840 390 {lab=plate}
N 2840 450 2840 640 {lab=vss}
N 1880 60 3160 60 {lab=fast}
N 3160 60 3160 220 {lab=fast}
N 3160 220 3200 220 {lab=fast}
N 3120 300 3240 300 {lab=plate}
N 3240 300 3540 300 {lab=plate}
N 3240 250 3240 300 {lab=plate}
N 3540 250 3540 300 {lab=plate}
N 3240 150 3240 190 {lab=vmem}
N 3240 150 3540 150 {lab=vmem}
N 3540 150 3540 190 {lab=vmem}
N 3540 150 3640 150 {lab=vmem}
N 3540 220 3590 220 {lab=vss}
N 3450 220 3500 220 {lab=slow}
N 40 0 540 0 {lab=vddv}
N 540 0 1020 0 {lab=vddv}
N 1020 0 1320 0 {lab=vddv}
N 1320 0 1620 0 {lab=vddv}
N 40 640 180 640 {lab=vss}
N 180 640 300 640 {lab=vss}
N 300 640 540 640 {lab=vss}
N 540 640 1020 640 {lab=vss}
N 1020 640 1320 640 {lab=vss}
N 1320 640 1620 640 {lab=vss}
N 1620 640 1880 640 {lab=vss}
N 1880 640 1960 640 {lab=vss}
N 1960 640 2260 640 {lab=vss}
N 2260 640 2620 640 {lab=vss}
N 2620 640 2840 640 {lab=vss}
N 40 560 100 560 {lab=hold}
N 2120 300 2120 370 {lab=plate}
N 2080 400 2100 400 {lab=hold}
N 2120 400 2140 400 {lab=vss}
N 2140 400 2140 430 {lab=vss}
N 2120 430 2140 430 {lab=vss}
N 2120 430 2120 640 {lab=vss}
N 1980 760 1980 780 {lab=vddv}
N 1980 840 1980 900 {lab=flush_pullup}
N 1980 960 1980 1030 {lab=flush}
N 1980 1030 1980 1110 {lab=flush}
N 1980 1030 2240 1030 {lab=flush}
N 2240 1030 2240 1110 {lab=flush}
N 2240 1030 2320 1030 {lab=flush}
N 1980 1140 2000 1140 {lab=vss}
N 2000 1140 2000 1170 {lab=vss}
N 1980 1170 2000 1170 {lab=vss}
N 1980 1170 1980 1240 {lab=vss}
N 2240 1140 2260 1140 {lab=vss}
N 2260 1140 2260 1170 {lab=vss}
N 2240 1170 2260 1170 {lab=vss}
N 2240 1170 2240 1240 {lab=vss}
N 1900 810 1940 810 {lab=fast}
N 1900 930 1940 930 {lab=fire_bar}
N 1900 1140 1940 1140 {lab=fast}
N 2160 1140 2200 1140 {lab=fire_bar}
C {iopin.sym} 40 -60 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vddv}
C {iopin.sym} 40 640 0 1 {name=p2 lab=vss}
C {iopin.sym} 3640 150 0 0 {name=p3 lab=vmem}
C {ipin.sym} 40 110 0 0 {name=p4 lab=range}
C {ipin.sym} 40 400 0 0 {name=p5 lab=fire}
C {ipin.sym} 40 560 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 160 330 0 0 {name=M_FIRE_P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 470 0 0 {name=M_FIRE_N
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
C {lab_pin.sym} 180 270 0 0 {name=l1 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 300 400 0 1 {name=l2 sig_type=std_logic lab=fire_bar}
C {sky130_fd_pr/pfet_01v8.sym} 520 110 0 0 {name=M_PASS_P1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 230 0 0 {name=M_PASS_P2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 380 0 0 {name=M_PASS_N2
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
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=M_PASS_N1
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
C {lab_pin.sym} 480 110 0 0 {name=l3 sig_type=std_logic lab=fire}
C {lab_pin.sym} 480 380 0 0 {name=l4 sig_type=std_logic lab=fire_bar}
C {lab_wire.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=pass_pullup}
C {lab_pin.sym} 600 380 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 440 0 0 {name=l8 sig_type=std_logic lab=pass_pulldown}
C {sky130_fd_pr/pfet_01v8.sym} 1040 110 0 1 {name=M_HOLD_P1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 230 0 1 {name=M_HOLD_P2
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 380 0 1 {name=M_HOLD_N2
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 1 {name=M_HOLD_N1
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
C {lab_wire.sym} 1020 170 0 1 {name=l9 sig_type=std_logic lab=hold_pullup}
C {lab_pin.sym} 900 380 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1020 440 0 1 {name=l12 sig_type=std_logic lab=hold_pulldown}
C {lab_pin.sym} 1100 110 0 1 {name=l13 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1100 230 0 1 {name=l14 sig_type=std_logic lab=fire_bar}
C {lab_pin.sym} 1100 380 0 1 {name=l15 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1100 500 0 1 {name=l16 sig_type=std_logic lab=slow}
C {lab_wire.sym} 780 300 0 0 {name=l17 sig_type=std_logic lab=store}
C {sky130_fd_pr/pfet_01v8.sym} 1300 170 0 0 {name=M_SLOW_P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M_SLOW_N
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 170 0 0 {name=M_FAST_P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M_FAST_N
L=0.15
W=0.5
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
C {lab_wire.sym} 1420 300 0 0 {name=l19 sig_type=std_logic lab=slow}
C {lab_wire.sym} 1760 300 0 0 {name=l21 sig_type=std_logic lab=fast}
C {sky130_fd_pr/nfet_01v8.sym} 1940 400 0 0 {name=M_RESET
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=M_FLUSH
L=0.15
W=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 420 0 0 {name=C_LOWER[7:0] model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2840 420 2 0 {name=C_UPPER[7:0] model=cap_mim_m3_2 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_wire.sym} 2140 300 0 0 {name=l22 sig_type=std_logic lab=plate}
C {lab_pin.sym} 2180 400 0 0 {name=l23 sig_type=std_logic lab=flush}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 220 2 1 {name=M_SWITCH_P
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 220 0 0 {name=M_SWITCH_N
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3590 220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3450 220 0 0 {name=l26 sig_type=std_logic lab=slow}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M_PARK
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 810 0 0 {name=M_FLUSH_PA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1960 930 0 0 {name=M_FLUSH_PB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1140 0 0 {name=M_FLUSH_NA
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 1140 0 0 {name=M_FLUSH_NB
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
C {lab_pin.sym} 100 560 0 1 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2080 400 0 0 {name=l28 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1980 760 0 0 {name=l29 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 1980 870 0 0 {name=l31 sig_type=std_logic lab=flush_pullup}
C {lab_pin.sym} 2320 1030 0 1 {name=l32 sig_type=std_logic lab=flush}
C {lab_pin.sym} 1980 1240 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 1240 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 810 0 0 {name=l35 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1900 930 0 0 {name=l36 sig_type=std_logic lab=fire_bar}
C {lab_pin.sym} 1900 1140 0 0 {name=l37 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2160 1140 0 0 {name=l38 sig_type=std_logic lab=fire_bar}
N 180 330 200 330 {lab=vdd}
C {lab_pin.sym} 200 330 0 1 {name=lwell0 sig_type=std_logic lab=vdd}
N 540 110 560 110 {lab=vdd}
C {lab_pin.sym} 560 110 0 1 {name=lwell1 sig_type=std_logic lab=vdd}
N 540 230 560 230 {lab=vdd}
C {lab_pin.sym} 560 230 0 1 {name=lwell2 sig_type=std_logic lab=vdd}
N 1020 110 1000 110 {lab=vdd}
C {lab_pin.sym} 1000 110 0 0 {name=lwell3 sig_type=std_logic lab=vdd}
N 1020 230 1000 230 {lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=lwell4 sig_type=std_logic lab=vdd}
N 1320 170 1340 170 {lab=vdd}
C {lab_pin.sym} 1340 170 0 1 {name=lwell5 sig_type=std_logic lab=vdd}
N 1620 170 1640 170 {lab=vdd}
C {lab_pin.sym} 1640 170 0 1 {name=lwell6 sig_type=std_logic lab=vdd}
N 3240 220 3260 220 {lab=vdd}
C {lab_pin.sym} 3260 220 0 1 {name=lwell7 sig_type=std_logic lab=vdd}
N 1980 810 2000 810 {lab=vdd}
C {lab_pin.sym} 2000 810 0 1 {name=lwell8 sig_type=std_logic lab=vdd}
N 1980 930 2000 930 {lab=vdd}
C {lab_pin.sym} 2000 930 0 1 {name=lwell9 sig_type=std_logic lab=vdd}
