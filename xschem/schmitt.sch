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
T {idle is the complement of fire} 1780 960 0 0 0.2 0.2 {}
T {minimum, drives} 1940 1060 0 0 0.2 0.2 {layer=8}
T {the output nor} 1940 1075 0 0 0.2 0.2 {layer=8}
T {minimum, drives} 1940 1330 0 0 0.2 0.2 {layer=8}
T {the output nor} 1940 1345 0 0 0.2 0.2 {layer=8}
T {isolation nor on vdd, spike is fire unless block is high} 2280 820 0 0 0.25 0.25 {}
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
T {pulse latch, set by held, reset once expired is high} 2500 30 0 0 0.25 0.25 {}
T {and the trigger has fallen, hold acts through the set block} 2500 48 0 0 0.25 0.25 {}
T {expired, rail pair with set_bar} 2680 130 0 0 0.2 0.2 {layer=8}
T {series pmos doubled} 2680 145 0 0 0.2 0.2 {layer=8}
T {held, at the output so between} 2680 200 0 0 0.2 0.2 {layer=8}
T {stays driven from the rail pair} 2680 215 0 0 0.2 0.2 {layer=8}
T {keeper, long} 2880 90 0 0 0.2 0.2 {layer=8}
T {and weak} 2880 105 0 0 0.2 0.2 {layer=8}
T {minimum, expired passes set, so} 3200 380 0 0 0.2 0.2 {layer=8}
T {the pulse ends once the trigger is low} 3200 395 0 0 0.2 0.2 {layer=8}
T {clear comes two starved stages after fire and pulls vout down,} 160 872 0 0 0.25 0.25 {}
T {so the trigger falls before expired ends the pulse} 160 890 0 0 0.25 0.25 {}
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
T {blocked by hold, so no pulse} 1520 20 0 0 0.2 0.2 {layer=8}
T {starts once en is latched low} 1520 35 0 0 0.2 0.2 {layer=8}
T {minimum, holds set low} 1740 470 0 0 0.2 0.2 {layer=8}
T {while hold is asserted} 1740 485 0 0 0.2 0.2 {layer=8}
T {minimum, fills upper while hold is} 590 60 0 0 0.2 0.2 {layer=8}
T {asserted, so vddv rising never pulls it low} 590 75 0 0 0.2 0.2 {layer=8}
T {third starved stage, l 3.3,} 2980 1060 0 0 0.2 0.2 {layer=8}
T {ends the pulse 8.5 ns in} 2980 1075 0 0 0.2 0.2 {layer=8}
T {long devices always on,} 2980 1240 0 0 0.2 0.2 {layer=8}
T {gate on vdd so vddv at sleep} 2980 1255 0 0 0.2 0.2 {layer=8}
T {entry does not kick expired} 2980 1270 0 0 0.2 0.2 {layer=8}
T {block, hold asserted while fire is low,} 3120 860 0 0 0.2 0.2 {layer=8}
T {on vdd from fire itself} 3120 875 0 0 0.2 0.2 {layer=8}
T {minimum, hold_bar on vdd} 3260 1330 0 0 0.2 0.2 {layer=8}
T {minimum nor, fire nearest the output} 3440 1330 0 0 0.2 0.2 {layer=8}
T {minimum, lifts trip once vout has fallen,} 1300 240 0 0 0.2 0.2 {layer=8}
T {too weak to override the trigger} 1300 255 0 0 0.2 0.2 {layer=8}
T {while clear is high} 1300 270 0 0 0.2 0.2 {layer=8}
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
N 280 140 280 170 {lab=upper}
N 280 170 280 200 {lab=upper}
N 280 260 280 300 {lab=trip}
N 280 300 280 350 {lab=trip}
N 280 380 340 380 {lab=vss}
N 280 410 280 440 {lab=lower}
N 280 440 280 470 {lab=lower}
N 280 500 300 500 {lab=vss}
N 300 500 300 530 {lab=vss}
N 280 530 300 530 {lab=vss}
N 280 530 280 640 {lab=vss}
N 280 170 540 170 {lab=upper}
N 540 170 700 170 {lab=upper}
N 700 230 700 260 {lab=vss}
N 280 300 620 300 {lab=trip}
N 620 300 680 300 {lab=trip}
N 620 200 620 300 {lab=trip}
N 620 200 660 200 {lab=trip}
N 1540 170 1580 170 {lab=trip}
N 1540 170 1540 300 {lab=trip}
N 1540 300 1540 440 {lab=trip}
N 1540 440 1580 440 {lab=trip}
N 1620 0 1620 50 {lab=vddv}
N 1620 110 1620 140 {lab=gated}
N 1620 200 1620 300 {lab=set}
N 1620 300 1620 410 {lab=set}
N 1620 440 1640 440 {lab=vss}
N 1640 440 1640 470 {lab=vss}
N 1620 470 1640 470 {lab=vss}
N 1620 470 1620 640 {lab=vss}
N 1620 300 1720 300 {lab=set}
N 1720 300 1760 300 {lab=set}
N 1760 300 1900 300 {lab=set}
N 1900 110 1900 230 {lab=set}
N 1920 230 1940 230 {lab=fire}
N 1900 230 1900 300 {lab=set}
N 1900 300 1900 440 {lab=set}
N 1900 440 1940 440 {lab=set}
N 1900 110 1940 110 {lab=set}
N 2160 440 2200 440 {lab=fire}
N 1980 0 1980 80 {lab=vddv}
N 1980 140 1980 200 {lab=across}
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
N 2540 110 2540 300 {lab=held}
N 2540 300 2540 440 {lab=held}
N 2540 440 2620 440 {lab=held}
N 2660 300 2660 340 {lab=pulse}
N 2660 340 2660 410 {lab=pulse}
N 2660 440 2680 440 {lab=vss}
N 2680 440 2680 470 {lab=vss}
N 2660 470 2680 470 {lab=vss}
N 2660 470 2660 640 {lab=vss}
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
N 2660 0 2820 0 {lab=vddv}
N 2820 0 3320 0 {lab=vddv}
N 3320 0 3580 0 {lab=vddv}
N 3320 0 3320 170 {lab=vddv}
N 3580 0 3580 170 {lab=vddv}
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
N 1620 640 1720 640 {lab=vss}
N 1720 640 1980 640 {lab=vss}
N 1980 640 2240 640 {lab=vss}
N 2240 640 2660 640 {lab=vss}
N 2660 640 2920 640 {lab=vss}
N 1840 1030 1880 1030 {lab=fire}
N 1840 1030 1840 1160 {lab=fire}
N 1840 1160 1840 1300 {lab=fire}
N 1840 1300 1880 1300 {lab=fire}
N 1800 1160 1840 1160 {lab=fire}
N 1920 920 1920 1000 {lab=vddv}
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
N 2120 1100 2180 1100 {lab=idle}
N 2120 1100 2120 1160 {lab=idle}
N 2120 1160 2120 1300 {lab=idle}
N 2120 1300 2180 1300 {lab=idle}
N 2400 1300 2440 1300 {lab=block}
N 2220 990 2220 1050 {lab=series}
N 2220 1050 2220 1070 {lab=series}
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
N 280 0 540 0 {lab=vddv}
N 540 0 960 0 {lab=vddv}
N 960 0 1280 0 {lab=vddv}
N 1280 0 1440 0 {lab=vddv}
N 1440 0 1620 0 {lab=vddv}
N 680 300 960 300 {lab=trip}
N 960 300 1280 300 {lab=trip}
N 1280 300 1440 300 {lab=trip}
N 1440 300 1540 300 {lab=trip}
N 680 300 680 370 {lab=trip}
N 680 430 680 440 {lab=lower}
N 280 440 680 440 {lab=lower}
N 680 400 740 400 {lab=vss}
N 600 400 640 400 {lab=set}
N 2660 0 2660 80 {lab=vddv}
N 2660 140 2660 150 {lab=between}
N 2660 150 2660 155 {lab=between}
N 2600 185 2620 185 {lab=held}
N 2660 300 2820 300 {lab=pulse}
N 2820 300 3180 300 {lab=pulse}
N 3180 300 3280 300 {lab=pulse}
N 3180 300 3180 370 {lab=pulse}
N 3180 430 3180 470 {lab=set}
N 3180 400 3220 400 {lab=vss}
N 3120 400 3140 400 {lab=expired}
N 2920 640 3180 640 {lab=vss}
N 3180 640 3320 640 {lab=vss}
N 100 920 1920 920 {lab=vddv}
N 100 1440 1920 1440 {lab=vss}
N 320 920 320 1000 {lab=vddv}
N 320 1060 320 1080 {lab=source_a}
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
N 660 1060 660 1080 {lab=source_b}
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 110 0 0 {name=MP12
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 230 0 0 {name=MP11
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
C {lab_pin.sym} 1920 230 0 0 {name=l16 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2160 440 0 0 {name=l17 sig_type=std_logic lab=fire}
C {lab_wire.sym} 1980 170 0 0 {name=l18 sig_type=std_logic lab=across}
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
C {lab_pin.sym} 2400 1300 0 0 {name=l36 sig_type=std_logic lab=block}
C {lab_wire.sym} 2220 1050 0 1 {name=l37 sig_type=std_logic lab=series}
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 110 0 0 {name=MP10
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 185 0 0 {name=MP9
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
C {lab_wire.sym} 2660 150 0 0 {name=l104 sig_type=std_logic lab=between}
C {lab_pin.sym} 2600 185 0 0 {name=l108 sig_type=std_logic lab=held}
C {sky130_fd_pr/nfet_01v8.sym} 3160 400 0 0 {name=MN10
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
C {lab_pin.sym} 3120 400 0 0 {name=l114 sig_type=std_logic lab=expired}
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
C {lab_pin.sym} 380 1220 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1110 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1220 0 0 {name=l120 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 720 1220 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1110 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1220 0 0 {name=l127 sig_type=std_logic lab=vdd}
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
N 1560 80 1580 80 {lab=hold}
N 1720 440 1740 440 {lab=vss}
N 1720 300 1720 410 {lab=set}
N 1720 470 1720 640 {lab=vss}
N 1660 440 1680 440 {lab=hold}
N 540 110 560 110 {lab=vss}
N 540 0 540 80 {lab=vddv}
N 540 140 540 170 {lab=upper}
N 480 110 500 110 {lab=hold}
N 2600 110 2620 110 {lab=expired}
N 2820 0 2820 80 {lab=vddv}
N 2820 140 2820 150 {lab=between}
N 2660 150 2820 150 {lab=between}
N 2760 110 2780 110 {lab=set_bar}
N 2660 215 2660 300 {lab=pulse}
N 2920 1220 2940 1220 {lab=vss}
N 2920 1300 2940 1300 {lab=vss}
N 2920 920 2920 1000 {lab=vddv}
N 2920 1060 2920 1080 {lab=source_c}
N 2920 1140 2920 1160 {lab=expired}
N 2920 1160 2920 1190 {lab=expired}
N 2920 1250 2920 1270 {lab=sink_c}
N 2920 1330 2920 1440 {lab=vss}
N 2820 1030 2880 1030 {lab=late_bar}
N 2820 1030 2820 1160 {lab=late_bar}
N 2820 1160 2820 1300 {lab=late_bar}
N 2820 1300 2880 1300 {lab=late_bar}
N 2840 1110 2880 1110 {lab=vss}
N 2840 1220 2880 1220 {lab=vdd}
N 2780 1160 2820 1160 {lab=late_bar}
N 2920 1160 3020 1160 {lab=expired}
N 3240 1300 3260 1300 {lab=vss}
N 3420 1300 3440 1300 {lab=vss}
N 3580 1300 3600 1300 {lab=vss}
N 3240 920 3240 1000 {lab=vdd}
N 3240 1060 3240 1160 {lab=hold_bar}
N 3240 1160 3240 1270 {lab=hold_bar}
N 3240 1330 3240 1440 {lab=vss}
N 3160 1030 3200 1030 {lab=hold}
N 3160 1030 3160 1160 {lab=hold}
N 3160 1160 3160 1300 {lab=hold}
N 3160 1300 3200 1300 {lab=hold}
N 3120 1160 3160 1160 {lab=hold}
N 3240 1160 3340 1160 {lab=hold_bar}
N 3340 960 3380 960 {lab=hold_bar}
N 3340 960 3340 1160 {lab=hold_bar}
N 3340 1160 3340 1300 {lab=hold_bar}
N 3340 1300 3380 1300 {lab=hold_bar}
N 3420 900 3420 930 {lab=vdd}
N 3420 990 3420 1070 {lab=shielded}
N 3420 1130 3420 1200 {lab=block}
N 3420 1200 3420 1270 {lab=block}
N 3420 1200 3580 1200 {lab=block}
N 3580 1200 3580 1270 {lab=block}
N 3580 1200 3640 1200 {lab=block}
N 3420 1330 3420 1440 {lab=vss}
N 3580 1330 3580 1440 {lab=vss}
N 3360 1100 3380 1100 {lab=fire}
N 3520 1300 3540 1300 {lab=fire}
N 2160 960 2180 960 {lab=block}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=MP7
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
C {lab_pin.sym} 1640 80 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 80 0 0 {name=l202 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=MN7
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
C {lab_pin.sym} 1740 440 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 440 0 0 {name=l204 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 520 110 0 0 {name=MN20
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
C {lab_pin.sym} 560 110 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 110 0 0 {name=l206 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2600 110 0 0 {name=l207 sig_type=std_logic lab=expired}
C {sky130_fd_pr/pfet_01v8.sym} 2800 110 0 0 {name=MP22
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
C {lab_pin.sym} 2840 110 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 110 0 0 {name=l209 sig_type=std_logic lab=set_bar}
C {lab_pin.sym} 3180 470 0 1 {name=l210 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1030 0 0 {name=MPca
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 1110 0 0 {name=MPcb
L=3.3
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 1220 0 0 {name=MNcb
L=3.3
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 1300 0 0 {name=MNca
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
C {lab_pin.sym} 2940 1030 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 1110 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 1220 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 1300 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 920 0 1 {name=l215 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2920 1440 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 1110 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 1220 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1160 0 0 {name=l219 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 3020 1160 0 1 {name=l220 sig_type=std_logic lab=expired}
C {sky130_fd_pr/pfet_01v8.sym} 3220 1030 0 0 {name=MP42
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
C {sky130_fd_pr/nfet_01v8.sym} 3220 1300 0 0 {name=MN42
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
C {sky130_fd_pr/pfet_01v8.sym} 3400 960 0 0 {name=MP43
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
C {sky130_fd_pr/pfet_01v8.sym} 3400 1100 0 0 {name=MP44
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 1300 0 0 {name=MN43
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
C {sky130_fd_pr/nfet_01v8.sym} 3560 1300 0 0 {name=MN44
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
C {lab_pin.sym} 3260 1030 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 1300 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 960 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 1100 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 1300 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 1300 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 920 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 1440 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1160 0 0 {name=l229 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3420 900 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 1440 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1440 0 1 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 1200 0 1 {name=l233 sig_type=std_logic lab=block}
C {lab_pin.sym} 3360 1100 0 0 {name=l234 sig_type=std_logic lab=fire}
C {lab_pin.sym} 3520 1300 0 0 {name=l235 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2160 960 0 0 {name=l236 sig_type=std_logic lab=block}
N 280 110 300 110 {lab=vdd}
C {lab_pin.sym} 300 110 0 1 {name=lwell0 sig_type=std_logic lab=vdd}
N 280 230 300 230 {lab=vdd}
C {lab_pin.sym} 300 230 0 1 {name=lwell1 sig_type=std_logic lab=vdd}
N 700 200 720 200 {lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=lwell2 sig_type=std_logic lab=vdd}
N 1620 170 1640 170 {lab=vdd}
C {lab_pin.sym} 1640 170 0 1 {name=lwell3 sig_type=std_logic lab=vdd}
N 1980 110 2000 110 {lab=vdd}
C {lab_pin.sym} 2000 110 0 1 {name=lwell4 sig_type=std_logic lab=vdd}
N 1980 230 2000 230 {lab=vdd}
C {lab_pin.sym} 2000 230 0 1 {name=lwell5 sig_type=std_logic lab=vdd}
N 1920 1030 1940 1030 {lab=vdd}
C {lab_pin.sym} 1940 1030 0 1 {name=lwell6 sig_type=std_logic lab=vdd}
N 2220 960 2240 960 {lab=vdd}
C {lab_pin.sym} 2240 960 0 1 {name=lwell7 sig_type=std_logic lab=vdd}
N 2220 1100 2240 1100 {lab=vdd}
C {lab_pin.sym} 2240 1100 0 1 {name=lwell8 sig_type=std_logic lab=vdd}
N 3320 200 3340 200 {lab=vdd}
C {lab_pin.sym} 3340 200 0 1 {name=lwell9 sig_type=std_logic lab=vdd}
N 3580 200 3600 200 {lab=vdd}
C {lab_pin.sym} 3600 200 0 1 {name=lwell10 sig_type=std_logic lab=vdd}
N 2660 110 2680 110 {lab=vdd}
C {lab_pin.sym} 2680 110 0 1 {name=lwell11 sig_type=std_logic lab=vdd}
N 2660 185 2680 185 {lab=vdd}
C {lab_pin.sym} 2680 185 0 1 {name=lwell12 sig_type=std_logic lab=vdd}
N 320 1030 340 1030 {lab=vdd}
C {lab_pin.sym} 340 1030 0 1 {name=lwell13 sig_type=std_logic lab=vdd}
N 320 1110 340 1110 {lab=vdd}
C {lab_pin.sym} 340 1110 0 1 {name=lwell14 sig_type=std_logic lab=vdd}
N 660 1030 680 1030 {lab=vdd}
C {lab_pin.sym} 680 1030 0 1 {name=lwell15 sig_type=std_logic lab=vdd}
N 660 1110 680 1110 {lab=vdd}
C {lab_pin.sym} 680 1110 0 1 {name=lwell16 sig_type=std_logic lab=vdd}
N 980 1030 1000 1030 {lab=vdd}
C {lab_pin.sym} 1000 1030 0 1 {name=lwell17 sig_type=std_logic lab=vdd}
N 1380 1030 1400 1030 {lab=vdd}
C {lab_pin.sym} 1400 1030 0 1 {name=lwell18 sig_type=std_logic lab=vdd}
N 1620 80 1640 80 {lab=vdd}
N 2820 110 2840 110 {lab=vdd}
N 2920 1030 2940 1030 {lab=vdd}
N 2920 1110 2940 1110 {lab=vdd}
N 3240 1030 3260 1030 {lab=vdd}
N 3420 960 3440 960 {lab=vdd}
N 3420 1100 3440 1100 {lab=vdd}
C {lab_wire.sym} 1620 125 0 0 {name=l260 sig_type=std_logic lab=gated}
C {lab_wire.sym} 2920 1070 0 0 {name=l261 sig_type=std_logic lab=source_c}
C {lab_wire.sym} 2920 1260 0 0 {name=l262 sig_type=std_logic lab=sink_c}
C {lab_wire.sym} 3290 1160 0 0 {name=l263 sig_type=std_logic lab=hold_bar}
C {lab_wire.sym} 3420 1030 0 0 {name=l264 sig_type=std_logic lab=shielded}
N 1440 0 1440 170 {lab=vddv}
N 1440 230 1440 300 {lab=trip}
N 1380 200 1400 200 {lab=late_bar}
N 1440 200 1460 200 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 200 0 0 {name=MP20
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
C {lab_pin.sym} 1380 200 0 0 {name=l265 sig_type=std_logic lab=late_bar}
C {lab_pin.sym} 1460 200 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {wake reset, pulse held low while vddv is down and about a nanosecond after} 3800 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1580 0 0 {name=MP45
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
N 3920 1530 3920 1550 {lab=vdd}
C {lab_pin.sym} 3920 1530 0 1 {name=lwake1 sig_type=std_logic lab=vdd}
N 3920 1580 3940 1580 {lab=vdd}
C {lab_pin.sym} 3940 1580 0 1 {name=lwake2 sig_type=std_logic lab=vdd}
T {minimum} 4010 1570 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1700 0 0 {name=MN45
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
N 3920 1700 3940 1700 {lab=vss}
C {lab_pin.sym} 3940 1700 0 1 {name=lwake3 sig_type=std_logic lab=vss}
N 3920 1730 3920 1750 {lab=vss}
C {lab_pin.sym} 3920 1750 0 1 {name=lwake4 sig_type=std_logic lab=vss}
T {long, with MCU holds the reset} 4010 1710 0 0 0.2 0.2 {layer=8}
T {about a nanosecond past vddv} 4010 1725 0 0 0.2 0.2 {layer=8}
N 3860 1580 3880 1580 {lab=vddv}
N 3860 1700 3880 1700 {lab=vddv}
N 3860 1580 3860 1700 {lab=vddv}
N 3820 1640 3860 1640 {lab=vddv}
C {lab_pin.sym} 3820 1640 0 0 {name=lwake5 sig_type=std_logic lab=vddv}
N 3920 1610 3920 1640 {lab=unpowered}
N 3920 1640 3920 1670 {lab=unpowered}
N 3920 1640 4240 1640 {lab=unpowered}
C {lab_wire.sym} 4080 1640 0 0 {name=lwake_u sig_type=std_logic lab=unpowered}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1700 0 0 {name=MN46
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
N 4240 1640 4240 1700 {lab=unpowered}
N 4240 1700 4280 1700 {lab=unpowered}
N 4320 1620 4320 1670 {lab=pulse}
C {lab_pin.sym} 4320 1620 0 1 {name=lwake6 sig_type=std_logic lab=pulse}
N 4320 1700 4340 1700 {lab=vss}
C {lab_pin.sym} 4340 1700 0 1 {name=lwake7 sig_type=std_logic lab=vss}
N 4320 1730 4320 1750 {lab=vss}
C {lab_pin.sym} 4320 1750 0 1 {name=lwake8 sig_type=std_logic lab=vss}
T {minimum, the latch wakes reset} 4410 1710 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1700 0 0 {name=MCU
L=3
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
N 4240 1640 4640 1640 {lab=unpowered}
N 4640 1640 4640 1700 {lab=unpowered}
N 4640 1700 4680 1700 {lab=unpowered}
N 4720 1650 4720 1670 {lab=vss}
C {lab_pin.sym} 4720 1650 0 1 {name=lwake9 sig_type=std_logic lab=vss}
N 4720 1700 4740 1700 {lab=vss}
C {lab_pin.sym} 4740 1700 0 1 {name=lwake10 sig_type=std_logic lab=vss}
N 4720 1730 4720 1750 {lab=vss}
C {lab_pin.sym} 4720 1750 0 1 {name=lwake11 sig_type=std_logic lab=vss}
T {gate capacitor, takes up the kick} 4810 1710 0 0 0.2 0.2 {layer=8}
T {that vddv gives unpowered through MP45} 4810 1725 0 0 0.2 0.2 {layer=8}
