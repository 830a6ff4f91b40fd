v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt trigger and pulse latch} 60 30 0 0 0.4 0.4 {}
T {2 um, limits the static current} 300 140 0 0 0.2 0.2 {layer=8}
T {as MP1} 300 260 0 0 0.2 0.2 {layer=8}
T {lvt, rising threshold near 0.45 V} 400 340 0 0 0.2 0.2 {layer=8}
T {narrow, so vout carries little} 400 355 0 0 0.2 0.2 {layer=8}
T {and trip recovers fast} 400 370 0 0 0.2 0.2 {layer=8}
T {as MN2} 300 530 0 0 0.2 0.2 {layer=8}
T {falling-edge feedback} 720 240 0 0 0.2 0.2 {layer=8}
T {sets the pulse latch} 1640 200 0 0 0.2 0.2 {layer=8}
T {minimum, only the latch input} 1640 470 0 0 0.2 0.2 {layer=8}
T {second nor, a short set still latches a full pulse} 1860 30 0 0 0.25 0.25 {}
T {minimum nor, series pmos doubled} 2000 140 0 0 0.2 0.2 {layer=8}
T {minimum nor, series pmos doubled} 2000 260 0 0 0.2 0.2 {layer=8}
T {minimum, a short set still latches} 2000 470 0 0 0.2 0.2 {layer=8}
T {minimum, latch feedback} 2260 470 0 0 0.2 0.2 {layer=8}
T {minimum, clears pulse} 2680 470 0 0 0.2 0.2 {layer=8}
T {minimum, pulse reset by hold} 2940 470 0 0 0.2 0.2 {layer=8}
T {idle is the complement of fire} 1780 960 0 0 0.2 0.2 {}
T {minimum, drives} 1940 1060 0 0 0.2 0.2 {layer=8}
T {the output nor} 1940 1075 0 0 0.2 0.2 {layer=8}
T {minimum, drives} 1940 1330 0 0 0.2 0.2 {layer=8}
T {the output nor} 1940 1345 0 0 0.2 0.2 {layer=8}
T {isolation nor on vdd, spike is fire while hold is released} 2280 820 0 0 0.25 0.25 {}
T {hold also covers the power-up of vddv} 2280 840 0 0 0.2 0.2 {}
T {series pmos doubled,} 2240 990 0 0 0.2 0.2 {layer=8}
T {flip-flop clock pin and 20 fF} 2240 1005 0 0 0.2 0.2 {layer=8}
T {series pmos doubled,} 2240 1130 0 0 0.2 0.2 {layer=8}
T {flip-flop clock pin and 20 fF} 2240 1145 0 0 0.2 0.2 {layer=8}
T {edge matched to the pmos pair} 2240 1330 0 0 0.2 0.2 {layer=8}
T {minimum, holds spike low asleep} 2500 1330 0 0 0.2 0.2 {layer=8}
T {buffer, the reset devices see fire only} 3260 130 0 0 0.2 0.2 {layer=8}
T {once the latch has regenerated} 3260 145 0 0 0.2 0.2 {layer=8}
T {drives the resets, about 60 fF} 3600 240 0 0 0.2 0.2 {layer=8}
T {regeneration, snaps trip once set rises} 720 460 0 0 0.2 0.2 {layer=8}
T {and lets go as vout falls, minimum} 720 475 0 0 0.2 0.2 {layer=8}
T {pulse latch, set by held, reset once clear is high} 2500 30 0 0 0.25 0.25 {}
T {and the trigger has fallen, or by hold} 2500 48 0 0 0.25 0.25 {}
T {pull-up of the pulse gate} 2680 130 0 0 0.2 0.2 {layer=8}
T {series pmos doubled} 2680 145 0 0 0.2 0.2 {layer=8}
T {hold resets the latch asleep} 2680 200 0 0 0.2 0.2 {layer=8}
T {clear, series pmos doubled} 2680 290 0 0 0.2 0.2 {layer=8}
T {keeper, long} 2880 245 0 0 0.2 0.2 {layer=8}
T {and weak} 2880 260 0 0 0.2 0.2 {layer=8}
T {minimum, falling trigger} 3200 380 0 0 0.2 0.2 {layer=8}
T {minimum, clear} 3200 540 0 0 0.2 0.2 {layer=8}
T {clear comes two starved stages after fire and pulls vout down,} 160 872 0 0 0.25 0.25 {}
T {so the trigger falls and the latch resets} 160 890 0 0 0.25 0.25 {}
T {minimum switch} 360 1020 0 0 0.2 0.2 {layer=8}
T {2 um, always on,} 360 1100 0 0 0.2 0.2 {layer=8}
T {starves the stage} 360 1115 0 0 0.2 0.2 {layer=8}
T {2 um, always on} 360 1235 0 0 0.2 0.2 {layer=8}
T {minimum switch} 360 1320 0 0 0.2 0.2 {layer=8}
T {as the first stage} 700 1020 0 0 0.2 0.2 {layer=8}
T {as the first stage} 700 1320 0 0 0.2 0.2 {layer=8}
T {drives mr and the pulse gate} 1000 1060 0 0 0.2 0.2 {layer=8}
T {minimum} 1000 1330 0 0 0.2 0.2 {layer=8}
T {falling trigger for the} 1400 1060 0 0 0.2 0.2 {layer=8}
T {pulse gate, minimum} 1400 1075 0 0 0.2 0.2 {layer=8}
T {minimum} 1400 1330 0 0 0.2 0.2 {layer=8}
N 40 300 180 300 {lab=vout}
N 180 110 240 110 {lab=vout}
N 180 110 180 230 {lab=vout}
N 180 230 180 300 {lab=vout}
N 180 300 180 380 {lab=vout}
N 180 380 180 500 {lab=vout}
N 180 500 240 500 {lab=vout}
N 180 230 240 230 {lab=vout}
N 180 380 240 380 {lab=vout}
N 280 0 280 80 {lab=vddv}
N 280 110 300 110 {lab=vddv}
N 300 80 300 110 {lab=vddv}
N 280 80 300 80 {lab=vddv}
N 280 140 280 170 {lab=upper}
N 280 170 280 200 {lab=upper}
N 280 230 340 230 {lab=vddv}
N 280 260 280 300 {lab=trip}
N 280 300 280 350 {lab=trip}
N 280 380 340 380 {lab=vss}
N 280 410 280 440 {lab=lower}
N 280 440 280 470 {lab=lower}
N 280 500 300 500 {lab=vss}
N 300 500 300 530 {lab=vss}
N 280 530 300 530 {lab=vss}
N 280 530 280 640 {lab=vss}
N 280 170 700 170 {lab=upper}
N 700 230 700 260 {lab=vss}
N 700 200 760 200 {lab=vddv}
N 280 300 620 300 {lab=trip}
N 620 300 680 300 {lab=trip}
N 620 200 620 300 {lab=trip}
N 620 200 660 200 {lab=trip}
N 1540 170 1580 170 {lab=trip}
N 1540 170 1540 300 {lab=trip}
N 1540 300 1540 440 {lab=trip}
N 1540 440 1580 440 {lab=trip}
N 1620 0 1620 140 {lab=vddv}
N 1620 170 1640 170 {lab=vddv}
N 1640 140 1640 170 {lab=vddv}
N 1620 140 1640 140 {lab=vddv}
N 1620 200 1620 300 {lab=set}
N 1620 300 1620 410 {lab=set}
N 1620 440 1640 440 {lab=vss}
N 1640 440 1640 470 {lab=vss}
N 1620 470 1640 470 {lab=vss}
N 1620 470 1620 640 {lab=vss}
N 1620 300 1760 300 {lab=set}
N 1760 300 1900 300 {lab=set}
N 1900 230 1940 230 {lab=set}
N 1900 230 1900 300 {lab=set}
N 1900 300 1900 440 {lab=set}
N 1900 440 1940 440 {lab=set}
N 1900 110 1940 110 {lab=fire}
N 2160 440 2200 440 {lab=fire}
N 1980 0 1980 80 {lab=vddv}
N 1980 110 2000 110 {lab=vddv}
N 2000 80 2000 110 {lab=vddv}
N 1980 80 2000 80 {lab=vddv}
N 1980 140 1980 200 {lab=across}
N 1980 230 2040 230 {lab=vddv}
N 1980 260 1980 300 {lab=held}
N 1980 300 1980 340 {lab=held}
N 1980 340 1980 410 {lab=held}
N 2240 340 2240 410 {lab=held}
N 1980 340 2240 340 {lab=held}
N 1980 440 2000 440 {lab=vss}
N 2000 440 2000 470 {lab=vss}
N 1980 470 2000 470 {lab=vss}
N 2240 440 2260 440 {lab=vss}
N 2260 440 2260 470 {lab=vss}
N 2240 470 2260 470 {lab=vss}
N 1980 470 1980 640 {lab=vss}
N 2240 470 2240 640 {lab=vss}
N 1980 300 2400 300 {lab=held}
N 2400 300 2540 300 {lab=held}
N 2540 110 2620 110 {lab=held}
N 2540 110 2540 300 {lab=held}
N 2540 300 2540 440 {lab=held}
N 2540 440 2620 440 {lab=held}
N 2840 440 2880 440 {lab=expired}
N 2660 300 2660 340 {lab=pulse}
N 2660 340 2660 410 {lab=pulse}
N 2920 340 2920 410 {lab=pulse}
N 2660 340 2920 340 {lab=pulse}
N 2660 440 2680 440 {lab=vss}
N 2680 440 2680 470 {lab=vss}
N 2660 470 2680 470 {lab=vss}
N 2920 440 2940 440 {lab=vss}
N 2940 440 2940 470 {lab=vss}
N 2920 470 2940 470 {lab=vss}
N 2660 470 2660 640 {lab=vss}
N 2920 470 2920 640 {lab=vss}
N 3280 200 3280 300 {lab=pulse}
N 3280 300 3280 400 {lab=pulse}
N 3320 230 3320 300 {lab=pulse_bar}
N 3320 300 3320 370 {lab=pulse_bar}
N 3320 300 3540 300 {lab=pulse_bar}
N 3540 200 3540 300 {lab=pulse_bar}
N 3540 300 3540 400 {lab=pulse_bar}
N 3580 230 3580 300 {lab=fire}
N 3580 300 3580 370 {lab=fire}
N 3580 300 3700 300 {lab=fire}
N 2660 0 3320 0 {lab=vddv}
N 3320 0 3580 0 {lab=vddv}
N 3320 0 3320 170 {lab=vddv}
N 3580 0 3580 170 {lab=vddv}
N 3320 200 3380 200 {lab=vddv}
N 3580 200 3640 200 {lab=vddv}
N 3320 640 3580 640 {lab=vss}
N 3320 430 3320 640 {lab=vss}
N 3580 430 3580 640 {lab=vss}
N 3320 400 3380 400 {lab=vss}
N 3580 400 3640 400 {lab=vss}
N 40 0 280 0 {lab=vddv}
N 1620 0 1980 0 {lab=vddv}
N 1980 0 2660 0 {lab=vddv}
N 40 640 280 640 {lab=vss}
N 280 640 1620 640 {lab=vss}
N 1620 640 1980 640 {lab=vss}
N 1980 640 2240 640 {lab=vss}
N 2240 640 2660 640 {lab=vss}
N 2660 640 2920 640 {lab=vss}
N 1840 1030 1880 1030 {lab=fire}
N 1840 1030 1840 1160 {lab=fire}
N 1840 1160 1840 1300 {lab=fire}
N 1840 1300 1880 1300 {lab=fire}
N 1800 1160 1840 1160 {lab=fire}
N 1920 920 1920 1000 {lab=vddv}
N 1920 1030 1940 1030 {lab=vddv}
N 1940 1000 1940 1030 {lab=vddv}
N 1920 1000 1940 1000 {lab=vddv}
N 1920 1060 1920 1160 {lab=idle}
N 1920 1160 1920 1270 {lab=idle}
N 1920 1300 1940 1300 {lab=vss}
N 1940 1300 1940 1330 {lab=vss}
N 1920 1330 1940 1330 {lab=vss}
N 1920 1330 1920 1440 {lab=vss}
N 1920 1160 2120 1160 {lab=idle}
N 40 800 2220 800 {lab=vdd}
N 2220 800 2220 930 {lab=vdd}
N 40 860 2140 860 {lab=hold}
N 2140 860 2140 960 {lab=hold}
N 2140 960 2180 960 {lab=hold}
N 2120 1100 2180 1100 {lab=idle}
N 2120 1100 2120 1160 {lab=idle}
N 2120 1160 2120 1300 {lab=idle}
N 2120 1300 2180 1300 {lab=idle}
N 2400 1300 2440 1300 {lab=hold}
N 2220 960 2240 960 {lab=vdd}
N 2240 930 2240 960 {lab=vdd}
N 2220 930 2240 930 {lab=vdd}
N 2220 990 2220 1050 {lab=series}
N 2220 1050 2220 1070 {lab=series}
N 2220 1100 2280 1100 {lab=vdd}
N 2220 1130 2220 1160 {lab=spike}
N 2220 1160 2220 1200 {lab=spike}
N 2220 1200 2220 1270 {lab=spike}
N 2480 1200 2480 1270 {lab=spike}
N 2220 1200 2480 1200 {lab=spike}
N 2220 1300 2240 1300 {lab=vss}
N 2240 1300 2240 1330 {lab=vss}
N 2220 1330 2240 1330 {lab=vss}
N 2480 1300 2500 1300 {lab=vss}
N 2500 1300 2500 1330 {lab=vss}
N 2480 1330 2500 1330 {lab=vss}
N 2220 1330 2220 1440 {lab=vss}
N 2480 1330 2480 1440 {lab=vss}
N 1920 1440 2220 1440 {lab=vss}
N 2220 1440 2480 1440 {lab=vss}
N 2220 1160 2700 1160 {lab=spike}
N 280 0 960 0 {lab=vddv}
N 960 0 1280 0 {lab=vddv}
N 1280 0 1620 0 {lab=vddv}
N 680 300 960 300 {lab=trip}
N 960 300 1280 300 {lab=trip}
N 1280 300 1540 300 {lab=trip}
N 680 300 680 370 {lab=trip}
N 680 430 680 440 {lab=lower}
N 280 440 680 440 {lab=lower}
N 680 400 740 400 {lab=vss}
N 600 400 640 400 {lab=set}
N 2660 0 2660 80 {lab=vddv}
N 2660 110 2680 110 {lab=vddv}
N 2680 80 2680 110 {lab=vddv}
N 2660 80 2680 80 {lab=vddv}
N 2660 140 2660 155 {lab=between}
N 2660 185 2720 185 {lab=vddv}
N 2660 215 2660 225 {lab=beyond}
N 2660 225 2660 235 {lab=beyond}
N 2660 225 2820 225 {lab=beyond}
N 2660 265 2720 265 {lab=vddv}
N 2660 295 2660 300 {lab=pulse}
N 2820 255 2860 255 {lab=vddv}
N 2820 285 2820 300 {lab=pulse}
N 2600 185 2620 185 {lab=hold}
N 2600 265 2620 265 {lab=clear}
N 2760 255 2780 255 {lab=set_bar}
N 2660 300 2820 300 {lab=pulse}
N 2820 300 3180 300 {lab=pulse}
N 3180 300 3280 300 {lab=pulse}
N 3180 300 3180 370 {lab=pulse}
N 3180 430 3180 470 {lab=ended}
N 3180 530 3180 640 {lab=vss}
N 3180 400 3220 400 {lab=vss}
N 3180 500 3220 500 {lab=vss}
N 3120 400 3140 400 {lab=set_bar}
N 3120 500 3140 500 {lab=clear}
N 2920 640 3180 640 {lab=vss}
N 3180 640 3320 640 {lab=vss}
N 100 920 1920 920 {lab=vddv}
N 100 1440 1920 1440 {lab=vss}
N 320 920 320 1000 {lab=vddv}
N 320 1030 340 1030 {lab=vddv}
N 340 1000 340 1030 {lab=vddv}
N 320 1000 340 1000 {lab=vddv}
N 320 1060 320 1080 {lab=source_a}
N 320 1110 380 1110 {lab=vddv}
N 320 1140 320 1160 {lab=late}
N 320 1160 320 1190 {lab=late}
N 320 1220 380 1220 {lab=vss}
N 320 1250 320 1270 {lab=sink_a}
N 320 1300 340 1300 {lab=vss}
N 340 1300 340 1330 {lab=vss}
N 320 1330 340 1330 {lab=vss}
N 320 1330 320 1440 {lab=vss}
N 220 1030 280 1030 {lab=idle}
N 220 1030 220 1160 {lab=idle}
N 220 1160 220 1300 {lab=idle}
N 220 1300 280 1300 {lab=idle}
N 240 1110 280 1110 {lab=vss}
N 240 1220 280 1220 {lab=vddv}
N 220 1160 160 1160 {lab=idle}
N 660 920 660 1000 {lab=vddv}
N 660 1030 680 1030 {lab=vddv}
N 680 1000 680 1030 {lab=vddv}
N 660 1000 680 1000 {lab=vddv}
N 660 1060 660 1080 {lab=source_b}
N 660 1110 720 1110 {lab=vddv}
N 660 1140 660 1160 {lab=late_bar}
N 660 1160 660 1190 {lab=late_bar}
N 660 1220 720 1220 {lab=vss}
N 660 1250 660 1270 {lab=sink_b}
N 660 1300 680 1300 {lab=vss}
N 680 1300 680 1330 {lab=vss}
N 660 1330 680 1330 {lab=vss}
N 660 1330 660 1440 {lab=vss}
N 560 1030 620 1030 {lab=late}
N 560 1030 560 1160 {lab=late}
N 560 1160 560 1300 {lab=late}
N 560 1300 620 1300 {lab=late}
N 580 1110 620 1110 {lab=vss}
N 580 1220 620 1220 {lab=vddv}
N 320 1160 560 1160 {lab=late}
N 980 920 980 1000 {lab=vddv}
N 980 1030 1000 1030 {lab=vddv}
N 1000 1000 1000 1030 {lab=vddv}
N 980 1000 1000 1000 {lab=vddv}
N 980 1060 980 1160 {lab=clear}
N 980 1160 980 1270 {lab=clear}
N 980 1300 1000 1300 {lab=vss}
N 1000 1300 1000 1330 {lab=vss}
N 980 1330 1000 1330 {lab=vss}
N 980 1330 980 1440 {lab=vss}
N 900 1030 940 1030 {lab=late_bar}
N 900 1030 900 1160 {lab=late_bar}
N 900 1160 900 1300 {lab=late_bar}
N 900 1300 940 1300 {lab=late_bar}
N 660 1160 900 1160 {lab=late_bar}
N 980 1160 1120 1160 {lab=clear}
N 1380 920 1380 1000 {lab=vddv}
N 1380 1030 1400 1030 {lab=vddv}
N 1400 1000 1400 1030 {lab=vddv}
N 1380 1000 1400 1000 {lab=vddv}
N 1380 1060 1380 1160 {lab=set_bar}
N 1380 1160 1380 1270 {lab=set_bar}
N 1380 1300 1400 1300 {lab=vss}
N 1400 1300 1400 1330 {lab=vss}
N 1380 1330 1400 1330 {lab=vss}
N 1380 1330 1380 1440 {lab=vss}
N 1300 1030 1340 1030 {lab=set}
N 1300 1030 1300 1160 {lab=set}
N 1300 1160 1300 1300 {lab=set}
N 1300 1300 1340 1300 {lab=set}
N 1260 1160 1300 1160 {lab=set}
N 1380 1160 1460 1160 {lab=set_bar}
C {iopin.sym} 40 800 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vddv}
C {iopin.sym} 40 640 0 1 {name=p3 lab=vss}
C {ipin.sym} 40 300 0 0 {name=p4 lab=vout}
C {ipin.sym} 40 860 0 0 {name=p5 lab=hold}
C {opin.sym} 3700 300 0 0 {name=p6 lab=fire}
C {opin.sym} 1120 1160 0 0 {name=p8 lab=clear}
C {opin.sym} 2700 1160 0 0 {name=p7 lab=spike}
C {sky130_fd_pr/pfet_01v8.sym} 260 110 0 0 {name=MP1
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 260 230 0 0 {name=MP2
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 380 0 0 {name=MN2
L=0.5
W=2
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=MN1
L=0.5
W=2
nf=1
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
C {lab_pin.sym} 340 230 0 1 {name=l1 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 340 380 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MP3
L=1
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
C {lab_wire.sym} 440 170 0 0 {name=l3 sig_type=std_logic lab=upper}
C {lab_pin.sym} 700 260 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l5 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=trip}
C {sky130_fd_pr/pfet_01v8.sym} 1600 170 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MN4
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
C {lab_wire.sym} 1700 300 0 0 {name=l14 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 1960 110 0 0 {name=MP11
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 230 0 0 {name=MP12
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 440 0 0 {name=MN12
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 440 0 0 {name=MN11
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
C {lab_pin.sym} 1900 110 0 0 {name=l16 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2160 440 0 0 {name=l17 sig_type=std_logic lab=fire}
C {lab_wire.sym} 1980 170 0 0 {name=l18 sig_type=std_logic lab=across}
C {lab_pin.sym} 2040 230 0 1 {name=l19 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 2100 300 0 0 {name=l20 sig_type=std_logic lab=held}
C {sky130_fd_pr/nfet_01v8.sym} 2640 440 0 0 {name=MN9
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2900 440 0 0 {name=MN21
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
C {lab_pin.sym} 2840 440 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 100 920 0 0 {name=l27 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 100 1440 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1030 0 0 {name=MP17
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MN17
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
C {lab_pin.sym} 1800 1160 0 0 {name=l34 sig_type=std_logic lab=fire}
C {lab_wire.sym} 2040 1160 0 0 {name=l35 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8.sym} 2200 960 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=MP6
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=MN5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1300 0 0 {name=MN6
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
C {lab_pin.sym} 2400 1300 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_wire.sym} 2220 1050 0 1 {name=l37 sig_type=std_logic lab=series}
C {lab_pin.sym} 2280 1100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=MP18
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=MN18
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
C {sky130_fd_pr/pfet_01v8.sym} 3560 200 0 0 {name=MP19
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3560 400 0 0 {name=MN19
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
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 3440 300 0 0 {name=l60 sig_type=std_logic lab=pulse_bar}
C {lab_wire.sym} 2820 300 0 0 {name=l61 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 3380 200 0 1 {name=l62 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 3640 200 0 1 {name=l63 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 3380 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 400 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MN23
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
C {lab_wire.sym} 440 440 0 0 {name=l101 sig_type=std_logic lab=lower}
C {lab_pin.sym} 740 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 400 0 0 {name=l103 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 2640 110 0 0 {name=MP9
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 185 0 0 {name=MP21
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 265 0 0 {name=MP10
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
C {sky130_fd_pr/pfet_01v8.sym} 2800 255 0 0 {name=MP22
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
model=pfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 2660 150 0 0 {name=l104 sig_type=std_logic lab=between}
C {lab_pin.sym} 2720 185 0 1 {name=l105 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2720 265 0 1 {name=l106 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2860 255 0 1 {name=l107 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2600 185 0 0 {name=l108 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2600 265 0 0 {name=l109 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2760 255 0 0 {name=l110 sig_type=std_logic lab=set_bar}
C {lab_wire.sym} 2740 225 0 0 {name=l111 sig_type=std_logic lab=beyond}
C {sky130_fd_pr/nfet_01v8.sym} 3160 400 0 0 {name=MN22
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
C {sky130_fd_pr/nfet_01v8.sym} 3160 500 0 0 {name=MN10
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
C {lab_pin.sym} 3220 400 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 500 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 400 0 0 {name=l114 sig_type=std_logic lab=set_bar}
C {lab_pin.sym} 3120 500 0 0 {name=l115 sig_type=std_logic lab=clear}
C {lab_wire.sym} 3180 450 0 0 {name=l116 sig_type=std_logic lab=ended}
C {sky130_fd_pr/pfet_01v8.sym} 300 1030 0 0 {name=MP13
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
C {sky130_fd_pr/pfet_01v8.sym} 300 1110 0 0 {name=MP26
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 1220 0 0 {name=MN26
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MN13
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
C {lab_pin.sym} 380 1110 0 1 {name=l117 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 380 1220 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1110 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1220 0 0 {name=l120 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 320 1070 0 0 {name=l121 sig_type=std_logic lab=source_a}
C {lab_wire.sym} 320 1260 0 0 {name=l122 sig_type=std_logic lab=sink_a}
C {lab_pin.sym} 160 1160 0 0 {name=l123 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8.sym} 640 1030 0 0 {name=MP14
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
C {sky130_fd_pr/pfet_01v8.sym} 640 1110 0 0 {name=MP27
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 640 1220 0 0 {name=MN27
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MN14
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
C {lab_pin.sym} 720 1110 0 1 {name=l124 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 720 1220 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1110 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1220 0 0 {name=l127 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 660 1070 0 0 {name=l128 sig_type=std_logic lab=source_b}
C {lab_wire.sym} 660 1260 0 0 {name=l129 sig_type=std_logic lab=sink_b}
C {lab_wire.sym} 440 1160 0 0 {name=l130 sig_type=std_logic lab=late}
C {sky130_fd_pr/pfet_01v8.sym} 960 1030 0 0 {name=MP15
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
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MN15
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
C {lab_wire.sym} 780 1160 0 0 {name=l131 sig_type=std_logic lab=late_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1030 0 0 {name=MP25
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=MN25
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
C {lab_pin.sym} 1260 1160 0 0 {name=l132 sig_type=std_logic lab=set}
C {lab_pin.sym} 1460 1160 0 1 {name=l133 sig_type=std_logic lab=set_bar}
