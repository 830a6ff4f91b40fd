v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt trigger and pulse latch} 60 30 0 0 0.4 0.4 {}
T {long and weak, limits the static current} 300 140 0 0 0.2 0.2 {layer=8}
T {as MP1} 300 260 0 0 0.2 0.2 {layer=8}
T {lvt and wide, rising threshold} 400 340 0 0 0.2 0.2 {layer=8}
T {near 0.5 V, so vout needs little} 400 355 0 0 0.2 0.2 {layer=8}
T {headroom above vmem - vth} 400 370 0 0 0.2 0.2 {layer=8}
T {as MN2} 300 530 0 0 0.2 0.2 {layer=8}
T {falling-edge feedback} 720 240 0 0 0.2 0.2 {layer=8}
T {rising-edge feedback,} 720 480 0 0 0.2 0.2 {layer=8}
T {narrow, so trip stays lightly loaded} 720 495 0 0 0.2 0.2 {layer=8}
T {long series device keeps the feedback weak} 900 440 0 0 0.2 0.2 {layer=8}
T {and the rising threshold low} 900 455 0 0 0.2 0.2 {layer=8}
T {sets the pulse latch} 1640 200 0 0 0.2 0.2 {layer=8}
T {minimum, only the latch input} 1640 470 0 0 0.2 0.2 {layer=8}
T {second nor, a short set still latches a full pulse} 1860 30 0 0 0.25 0.25 {}
T {minimum nor, series pmos doubled} 2000 140 0 0 0.2 0.2 {layer=8}
T {minimum nor, series pmos doubled} 2000 260 0 0 0.2 0.2 {layer=8}
T {minimum, a short set still latches} 2000 470 0 0 0.2 0.2 {layer=8}
T {minimum, latch feedback} 2260 470 0 0 0.2 0.2 {layer=8}
T {pulse latch, nor of held and expired, buffered onto fire} 2500 30 0 0 0.25 0.25 {}
T {series pmos doubled,} 2680 140 0 0 0.2 0.2 {layer=8}
T {sets pulse fast} 2680 155 0 0 0.2 0.2 {layer=8}
T {series pmos doubled,} 2680 260 0 0 0.2 0.2 {layer=8}
T {sets pulse fast} 2680 275 0 0 0.2 0.2 {layer=8}
T {clears pulse fast} 2680 470 0 0 0.2 0.2 {layer=8}
T {clears pulse fast} 2940 470 0 0 0.2 0.2 {layer=8}
T {four long inverters time the pulse, about 7 ns at typical,} 160 872 0 0 0.25 0.25 {}
T {long enough to empty the membrane and the bank} 160 890 0 0 0.25 0.25 {}
T {2 um channel, about 1.5 ns a stage} 300 1060 0 0 0.2 0.2 {layer=8}
T {2 um channel, about 1.5 ns a stage} 300 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 600 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 600 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 900 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 900 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 1600 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 1600 1330 0 0 0.2 0.2 {layer=8}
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
T {buffer, the reset devices see fire only} 2960 130 0 0 0.2 0.2 {layer=8}
T {once the latch has regenerated} 2960 145 0 0 0.2 0.2 {layer=8}
T {drives the resets, about 60 fF} 3300 240 0 0 0.2 0.2 {layer=8}
T {follower, holds trip up} 980 235 0 0 0.2 0.2 {layer=8}
T {while hold is asserted,} 980 250 0 0 0.2 0.2 {layer=8}
T {so the latch wakes reset} 980 265 0 0 0.2 0.2 {layer=8}
T {raises trip during the pulse,} 1300 235 0 0 0.2 0.2 {layer=8}
T {so set is gone when} 1300 250 0 0 0.2 0.2 {layer=8}
T {the delay line clears} 1300 265 0 0 0.2 0.2 {layer=8}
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
N 680 300 680 400 {lab=trip}
N 280 440 650 440 {lab=lower}
N 680 440 680 540 {lab=vss}
N 710 440 880 440 {lab=feedback}
N 880 350 880 380 {lab=vddv}
N 800 410 840 410 {lab=vddv}
N 880 410 940 410 {lab=vss}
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
N 2600 230 2620 230 {lab=expired}
N 2840 440 2880 440 {lab=expired}
N 2660 0 2660 80 {lab=vddv}
N 2660 110 2680 110 {lab=vddv}
N 2680 80 2680 110 {lab=vddv}
N 2660 80 2680 80 {lab=vddv}
N 2660 140 2660 200 {lab=between}
N 2660 230 2720 230 {lab=vddv}
N 2660 260 2660 300 {lab=pulse}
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
N 2660 300 2980 300 {lab=pulse}
N 2980 200 2980 300 {lab=pulse}
N 2980 300 2980 400 {lab=pulse}
N 3020 230 3020 300 {lab=pulse_bar}
N 3020 300 3020 370 {lab=pulse_bar}
N 3020 300 3240 300 {lab=pulse_bar}
N 3240 200 3240 300 {lab=pulse_bar}
N 3240 300 3240 400 {lab=pulse_bar}
N 3280 230 3280 300 {lab=fire}
N 3280 300 3280 370 {lab=fire}
N 3280 300 3400 300 {lab=fire}
N 2660 0 3020 0 {lab=vddv}
N 3020 0 3280 0 {lab=vddv}
N 3020 0 3020 170 {lab=vddv}
N 3280 0 3280 170 {lab=vddv}
N 3020 200 3080 200 {lab=vddv}
N 3280 200 3340 200 {lab=vddv}
N 2920 640 3020 640 {lab=vss}
N 3020 640 3280 640 {lab=vss}
N 3020 430 3020 640 {lab=vss}
N 3280 430 3280 640 {lab=vss}
N 3020 400 3080 400 {lab=vss}
N 3280 400 3340 400 {lab=vss}
N 40 0 280 0 {lab=vddv}
N 1620 0 1980 0 {lab=vddv}
N 1980 0 2660 0 {lab=vddv}
N 40 640 280 640 {lab=vss}
N 280 640 1620 640 {lab=vss}
N 1620 640 1980 640 {lab=vss}
N 1980 640 2240 640 {lab=vss}
N 2240 640 2660 640 {lab=vss}
N 2660 640 2920 640 {lab=vss}
N 200 1030 240 1030 {lab=fire}
N 200 1030 200 1160 {lab=fire}
N 200 1160 200 1300 {lab=fire}
N 200 1300 240 1300 {lab=fire}
N 280 920 280 1000 {lab=vddv}
N 280 1030 300 1030 {lab=vddv}
N 300 1000 300 1030 {lab=vddv}
N 280 1000 300 1000 {lab=vddv}
N 280 1060 280 1160 {lab=late1}
N 280 1160 280 1270 {lab=late1}
N 280 1300 300 1300 {lab=vss}
N 300 1300 300 1330 {lab=vss}
N 280 1330 300 1330 {lab=vss}
N 280 1330 280 1440 {lab=vss}
N 160 1160 200 1160 {lab=fire}
N 280 1160 500 1160 {lab=late1}
N 500 1030 540 1030 {lab=late1}
N 500 1030 500 1160 {lab=late1}
N 500 1160 500 1300 {lab=late1}
N 500 1300 540 1300 {lab=late1}
N 580 920 580 1000 {lab=vddv}
N 580 1030 600 1030 {lab=vddv}
N 600 1000 600 1030 {lab=vddv}
N 580 1000 600 1000 {lab=vddv}
N 580 1060 580 1160 {lab=late2}
N 580 1160 580 1270 {lab=late2}
N 580 1300 600 1300 {lab=vss}
N 600 1300 600 1330 {lab=vss}
N 580 1330 600 1330 {lab=vss}
N 580 1330 580 1440 {lab=vss}
N 580 1160 800 1160 {lab=late2}
N 800 1030 840 1030 {lab=late2}
N 800 1030 800 1160 {lab=late2}
N 800 1160 800 1300 {lab=late2}
N 800 1300 840 1300 {lab=late2}
N 880 920 880 1000 {lab=vddv}
N 880 1030 900 1030 {lab=vddv}
N 900 1000 900 1030 {lab=vddv}
N 880 1000 900 1000 {lab=vddv}
N 880 1060 880 1160 {lab=late3}
N 880 1160 880 1270 {lab=late3}
N 880 1300 900 1300 {lab=vss}
N 900 1300 900 1330 {lab=vss}
N 880 1330 900 1330 {lab=vss}
N 880 1330 880 1440 {lab=vss}
N 880 1160 1500 1160 {lab=late3}
N 1500 1030 1540 1030 {lab=late3}
N 1500 1030 1500 1160 {lab=late3}
N 1500 1160 1500 1300 {lab=late3}
N 1500 1300 1540 1300 {lab=late3}
N 1580 920 1580 1000 {lab=vddv}
N 1580 1030 1600 1030 {lab=vddv}
N 1600 1000 1600 1030 {lab=vddv}
N 1580 1000 1600 1000 {lab=vddv}
N 1580 1060 1580 1160 {lab=expired}
N 1580 1160 1580 1270 {lab=expired}
N 1580 1300 1600 1300 {lab=vss}
N 1600 1300 1600 1330 {lab=vss}
N 1580 1330 1600 1330 {lab=vss}
N 1580 1330 1580 1440 {lab=vss}
N 1580 1160 1640 1160 {lab=expired}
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
N 100 920 280 920 {lab=vddv}
N 280 920 580 920 {lab=vddv}
N 580 920 880 920 {lab=vddv}
N 880 920 1580 920 {lab=vddv}
N 1580 920 1920 920 {lab=vddv}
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
N 100 1440 280 1440 {lab=vss}
N 280 1440 580 1440 {lab=vss}
N 580 1440 880 1440 {lab=vss}
N 880 1440 1580 1440 {lab=vss}
N 1580 1440 1920 1440 {lab=vss}
N 1920 1440 2220 1440 {lab=vss}
N 2220 1440 2480 1440 {lab=vss}
N 2220 1160 2700 1160 {lab=spike}
N 280 0 960 0 {lab=vddv}
N 960 0 1280 0 {lab=vddv}
N 1280 0 1620 0 {lab=vddv}
N 960 0 960 170 {lab=vddv}
N 1280 0 1280 170 {lab=vddv}
N 680 300 960 300 {lab=trip}
N 960 300 1280 300 {lab=trip}
N 1280 300 1540 300 {lab=trip}
N 960 230 960 300 {lab=trip}
N 1280 230 1280 300 {lab=trip}
N 960 200 1020 200 {lab=vss}
N 900 200 920 200 {lab=hold}
N 1280 200 1340 200 {lab=vddv}
N 1220 200 1240 200 {lab=idle}
C {iopin.sym} 40 800 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vddv}
C {iopin.sym} 40 640 0 1 {name=p3 lab=vss}
C {ipin.sym} 40 300 0 0 {name=p4 lab=vout}
C {ipin.sym} 40 860 0 0 {name=p5 lab=hold}
C {opin.sym} 3400 300 0 0 {name=p6 lab=fire}
C {opin.sym} 2700 1160 0 0 {name=p7 lab=spike}
C {sky130_fd_pr/pfet_01v8.sym} 260 110 0 0 {name=MP1
L=4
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
L=4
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
W=4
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
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 680 420 1 0 {name=MN3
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
C {sky130_fd_pr/nfet_01v8.sym} 860 410 0 0 {name=MN8
L=14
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
C {lab_wire.sym} 440 170 0 0 {name=l3 sig_type=std_logic lab=upper}
C {lab_pin.sym} 700 260 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l5 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 440 300 0 0 {name=l6 sig_type=std_logic lab=trip}
C {lab_wire.sym} 440 440 0 0 {name=l7 sig_type=std_logic lab=lower}
C {lab_pin.sym} 680 540 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 440 0 0 {name=l9 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 880 350 0 0 {name=l10 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 800 410 0 0 {name=l11 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 940 410 0 1 {name=l12 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 110 0 0 {name=MP9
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 230 0 0 {name=MP10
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 440 0 0 {name=MN10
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
C {lab_pin.sym} 2600 230 0 0 {name=l22 sig_type=std_logic lab=expired}
C {lab_pin.sym} 2840 440 0 0 {name=l23 sig_type=std_logic lab=expired}
C {lab_wire.sym} 2660 170 0 0 {name=l24 sig_type=std_logic lab=between}
C {lab_pin.sym} 2720 230 0 1 {name=l25 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 100 920 0 0 {name=l27 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 100 1440 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1030 0 0 {name=MP13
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
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MN13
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
C {lab_pin.sym} 160 1160 0 0 {name=l29 sig_type=std_logic lab=fire}
C {lab_wire.sym} 380 1160 0 0 {name=l30 sig_type=std_logic lab=late1}
C {sky130_fd_pr/pfet_01v8.sym} 560 1030 0 0 {name=MP14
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
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=MN14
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
C {lab_wire.sym} 680 1160 0 0 {name=l31 sig_type=std_logic lab=late2}
C {sky130_fd_pr/pfet_01v8.sym} 860 1030 0 0 {name=MP15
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
C {sky130_fd_pr/nfet_01v8.sym} 860 1300 0 0 {name=MN15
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
C {lab_wire.sym} 980 1160 0 0 {name=l32 sig_type=std_logic lab=late3}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1030 0 0 {name=MP16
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=MN16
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
C {lab_pin.sym} 1640 1160 0 1 {name=l33 sig_type=std_logic lab=expired}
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
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP18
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN18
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 200 0 0 {name=MP19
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
C {sky130_fd_pr/nfet_01v8.sym} 3260 400 0 0 {name=MN19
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
C {lab_wire.sym} 3140 300 0 0 {name=l60 sig_type=std_logic lab=pulse_bar}
C {lab_wire.sym} 2820 300 0 0 {name=l61 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 3080 200 0 1 {name=l62 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 3340 200 0 1 {name=l63 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 3080 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 400 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP20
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
C {lab_pin.sym} 1220 200 0 0 {name=l66 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1340 200 0 1 {name=l67 sig_type=std_logic lab=vddv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 200 0 0 {name=MN20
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 200 0 0 {name=l68 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 200 0 1 {name=l69 sig_type=std_logic lab=vss}
