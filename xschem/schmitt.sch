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
T {near 0.4 V, so vout needs little} 400 355 0 0 0.2 0.2 {layer=8}
T {headroom above vmem - vth} 400 370 0 0 0.2 0.2 {layer=8}
T {as MN2} 300 530 0 0 0.2 0.2 {layer=8}
T {falling-edge feedback} 720 240 0 0 0.2 0.2 {layer=8}
T {rising-edge feedback,} 450 470 0 0 0.2 0.2 {layer=8}
T {short so trip stays light} 450 485 0 0 0.2 0.2 {layer=8}
T {long series device keeps the feedback weak} 900 440 0 0 0.2 0.2 {layer=8}
T {and the rising threshold low} 900 455 0 0 0.2 0.2 {layer=8}
T {sets the pulse latch} 1240 200 0 0 0.2 0.2 {layer=8}
T {minimum, only the latch input} 1240 470 0 0 0.2 0.2 {layer=8}
T {second nor, a short set still latches a full pulse} 1460 30 0 0 0.25 0.25 {}
T {minimum nor, series pmos doubled} 1600 140 0 0 0.2 0.2 {layer=8}
T {minimum nor, series pmos doubled} 1600 260 0 0 0.2 0.2 {layer=8}
T {minimum, a short set still latches} 1600 470 0 0 0.2 0.2 {layer=8}
T {minimum, latch feedback} 1860 470 0 0 0.2 0.2 {layer=8}
T {pulse latch, nor of held and expired, buffered onto fire} 2100 30 0 0 0.25 0.25 {}
T {series pmos doubled,} 2280 140 0 0 0.2 0.2 {layer=8}
T {sets pulse fast} 2280 155 0 0 0.2 0.2 {layer=8}
T {series pmos doubled,} 2280 260 0 0 0.2 0.2 {layer=8}
T {sets pulse fast} 2280 275 0 0 0.2 0.2 {layer=8}
T {clears pulse fast} 2280 470 0 0 0.2 0.2 {layer=8}
T {clears pulse fast} 2540 470 0 0 0.2 0.2 {layer=8}
T {four long inverters time the pulse, about 7 ns at typical,} 160 872 0 0 0.25 0.25 {}
T {long enough to empty the membrane and the bank} 160 890 0 0 0.25 0.25 {}
T {2 um channel, about 1.5 ns a stage} 300 1060 0 0 0.2 0.2 {layer=8}
T {2 um channel, about 1.5 ns a stage} 300 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 600 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 600 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 900 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 900 1330 0 0 0.2 0.2 {layer=8}
T {as MP13} 1200 1060 0 0 0.2 0.2 {layer=8}
T {as MN13} 1200 1330 0 0 0.2 0.2 {layer=8}
T {idle is the complement of fire} 1380 960 0 0 0.2 0.2 {}
T {minimum, drives} 1540 1060 0 0 0.2 0.2 {layer=8}
T {the output nor} 1540 1075 0 0 0.2 0.2 {layer=8}
T {minimum, drives} 1540 1330 0 0 0.2 0.2 {layer=8}
T {the output nor} 1540 1345 0 0 0.2 0.2 {layer=8}
T {isolation nor on vdd, spike is fire while hold is released} 1880 820 0 0 0.25 0.25 {}
T {hold also covers the power-up of vddv} 1880 840 0 0 0.2 0.2 {}
T {series pmos doubled,} 1840 990 0 0 0.2 0.2 {layer=8}
T {flip-flop clock pin and 20 fF} 1840 1005 0 0 0.2 0.2 {layer=8}
T {series pmos doubled,} 1840 1130 0 0 0.2 0.2 {layer=8}
T {flip-flop clock pin and 20 fF} 1840 1145 0 0 0.2 0.2 {layer=8}
T {edge matched to the pmos pair} 1840 1330 0 0 0.2 0.2 {layer=8}
T {minimum, holds spike low asleep} 2100 1330 0 0 0.2 0.2 {layer=8}
T {buffer, the reset devices see fire only} 2560 130 0 0 0.2 0.2 {layer=8}
T {once the latch has regenerated} 2560 145 0 0 0.2 0.2 {layer=8}
T {drives the resets, about 60 fF} 2820 180 0 0 0.2 0.2 {layer=8}
T {raises trip during the pulse,} 760 110 0 0 0.2 0.2 {layer=8}
T {so set is gone when the delay line clears} 760 125 0 0 0.2 0.2 {layer=8}
T {follower, holds trip up} 700 310 0 0 0.2 0.2 {layer=8}
T {while hold is asserted,} 700 325 0 0 0.2 0.2 {layer=8}
T {so the latch wakes reset} 700 340 0 0 0.2 0.2 {layer=8}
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
N 680 300 940 300 {lab=trip}
N 940 300 1060 300 {lab=trip}
N 940 270 940 300 {lab=trip}
N 940 240 960 240 {lab=vss}
N 880 240 900 240 {lab=hold}
N 1060 300 1140 300 {lab=trip}
N 620 200 620 300 {lab=trip}
N 620 200 660 200 {lab=trip}
N 680 300 680 400 {lab=trip}
N 280 440 650 440 {lab=lower}
N 680 440 680 470 {lab=vss}
N 710 440 880 440 {lab=feedback}
N 880 350 880 380 {lab=vddv}
N 800 410 840 410 {lab=vddv}
N 880 410 940 410 {lab=vss}
N 1140 170 1180 170 {lab=trip}
N 1140 170 1140 300 {lab=trip}
N 1140 300 1140 440 {lab=trip}
N 1140 440 1180 440 {lab=trip}
N 1220 0 1220 140 {lab=vddv}
N 1220 170 1240 170 {lab=vddv}
N 1240 140 1240 170 {lab=vddv}
N 1220 140 1240 140 {lab=vddv}
N 1220 200 1220 300 {lab=set}
N 1220 300 1220 410 {lab=set}
N 1220 440 1240 440 {lab=vss}
N 1240 440 1240 470 {lab=vss}
N 1220 470 1240 470 {lab=vss}
N 1220 470 1220 640 {lab=vss}
N 1220 300 1360 300 {lab=set}
N 1360 300 1500 300 {lab=set}
N 1500 230 1540 230 {lab=set}
N 1500 230 1500 300 {lab=set}
N 1500 300 1500 440 {lab=set}
N 1500 440 1540 440 {lab=set}
N 1500 110 1540 110 {lab=fire}
N 1760 440 1800 440 {lab=fire}
N 1580 0 1580 80 {lab=vddv}
N 1580 110 1600 110 {lab=vddv}
N 1600 80 1600 110 {lab=vddv}
N 1580 80 1600 80 {lab=vddv}
N 1580 140 1580 200 {lab=across}
N 1580 230 1640 230 {lab=vddv}
N 1580 260 1580 300 {lab=held}
N 1580 300 1580 340 {lab=held}
N 1580 340 1580 410 {lab=held}
N 1840 340 1840 410 {lab=held}
N 1580 340 1840 340 {lab=held}
N 1580 440 1600 440 {lab=vss}
N 1600 440 1600 470 {lab=vss}
N 1580 470 1600 470 {lab=vss}
N 1840 440 1860 440 {lab=vss}
N 1860 440 1860 470 {lab=vss}
N 1840 470 1860 470 {lab=vss}
N 1580 470 1580 640 {lab=vss}
N 1840 470 1840 640 {lab=vss}
N 1580 300 2000 300 {lab=held}
N 2000 300 2140 300 {lab=held}
N 2140 110 2220 110 {lab=held}
N 2140 110 2140 300 {lab=held}
N 2140 300 2140 440 {lab=held}
N 2140 440 2220 440 {lab=held}
N 2200 230 2220 230 {lab=expired}
N 2440 440 2480 440 {lab=expired}
N 2260 0 2260 80 {lab=vddv}
N 2260 110 2280 110 {lab=vddv}
N 2280 80 2280 110 {lab=vddv}
N 2260 80 2280 80 {lab=vddv}
N 2260 140 2260 200 {lab=between}
N 2260 230 2320 230 {lab=vddv}
N 2260 260 2260 300 {lab=pulse}
N 2260 300 2260 340 {lab=pulse}
N 2260 340 2260 410 {lab=pulse}
N 2520 340 2520 410 {lab=pulse}
N 2260 340 2520 340 {lab=pulse}
N 2260 440 2280 440 {lab=vss}
N 2280 440 2280 470 {lab=vss}
N 2260 470 2280 470 {lab=vss}
N 2520 440 2540 440 {lab=vss}
N 2540 440 2540 470 {lab=vss}
N 2520 470 2540 470 {lab=vss}
N 2260 470 2260 640 {lab=vss}
N 2520 470 2520 640 {lab=vss}
N 2260 300 2580 300 {lab=pulse}
N 2580 240 2580 300 {lab=pulse}
N 2580 300 2580 360 {lab=pulse}
N 2620 270 2620 300 {lab=pulse_bar}
N 2620 300 2620 330 {lab=pulse_bar}
N 2620 300 2740 300 {lab=pulse_bar}
N 2740 240 2740 300 {lab=pulse_bar}
N 2740 300 2740 360 {lab=pulse_bar}
N 2780 270 2780 300 {lab=fire}
N 2780 300 2780 330 {lab=fire}
N 2780 300 2900 300 {lab=fire}
N 2260 0 2620 0 {lab=vddv}
N 2620 0 2780 0 {lab=vddv}
N 2620 0 2620 210 {lab=vddv}
N 2780 0 2780 210 {lab=vddv}
N 2620 240 2640 240 {lab=vddv}
N 2780 240 2800 240 {lab=vddv}
N 2520 640 2620 640 {lab=vss}
N 2620 640 2780 640 {lab=vss}
N 2620 390 2620 640 {lab=vss}
N 2780 390 2780 640 {lab=vss}
N 2620 360 2640 360 {lab=vss}
N 2780 360 2800 360 {lab=vss}
N 40 0 280 0 {lab=vddv}
N 280 0 940 0 {lab=vddv}
N 940 0 1060 0 {lab=vddv}
N 940 0 940 210 {lab=vddv}
N 1060 0 1220 0 {lab=vddv}
N 1060 0 1060 240 {lab=vddv}
N 1060 270 1080 270 {lab=vddv}
N 1000 270 1020 270 {lab=idle}
N 1220 0 1580 0 {lab=vddv}
N 1580 0 2260 0 {lab=vddv}
N 40 640 280 640 {lab=vss}
N 280 640 1220 640 {lab=vss}
N 1220 640 1580 640 {lab=vss}
N 1580 640 1840 640 {lab=vss}
N 1840 640 2260 640 {lab=vss}
N 2260 640 2520 640 {lab=vss}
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
N 880 1160 1100 1160 {lab=late3}
N 1100 1030 1140 1030 {lab=late3}
N 1100 1030 1100 1160 {lab=late3}
N 1100 1160 1100 1300 {lab=late3}
N 1100 1300 1140 1300 {lab=late3}
N 1180 920 1180 1000 {lab=vddv}
N 1180 1030 1200 1030 {lab=vddv}
N 1200 1000 1200 1030 {lab=vddv}
N 1180 1000 1200 1000 {lab=vddv}
N 1180 1060 1180 1160 {lab=expired}
N 1180 1160 1180 1270 {lab=expired}
N 1180 1300 1200 1300 {lab=vss}
N 1200 1300 1200 1330 {lab=vss}
N 1180 1330 1200 1330 {lab=vss}
N 1180 1330 1180 1440 {lab=vss}
N 1180 1160 1240 1160 {lab=expired}
N 1440 1030 1480 1030 {lab=fire}
N 1440 1030 1440 1160 {lab=fire}
N 1440 1160 1440 1300 {lab=fire}
N 1440 1300 1480 1300 {lab=fire}
N 1400 1160 1440 1160 {lab=fire}
N 1520 920 1520 1000 {lab=vddv}
N 1520 1030 1540 1030 {lab=vddv}
N 1540 1000 1540 1030 {lab=vddv}
N 1520 1000 1540 1000 {lab=vddv}
N 1520 1060 1520 1160 {lab=idle}
N 1520 1160 1520 1270 {lab=idle}
N 1520 1300 1540 1300 {lab=vss}
N 1540 1300 1540 1330 {lab=vss}
N 1520 1330 1540 1330 {lab=vss}
N 1520 1330 1520 1440 {lab=vss}
N 1520 1160 1720 1160 {lab=idle}
N 100 920 280 920 {lab=vddv}
N 280 920 580 920 {lab=vddv}
N 580 920 880 920 {lab=vddv}
N 880 920 1180 920 {lab=vddv}
N 1180 920 1520 920 {lab=vddv}
N 40 800 1820 800 {lab=vdd}
N 1820 800 1820 930 {lab=vdd}
N 40 860 1740 860 {lab=hold}
N 1740 860 1740 960 {lab=hold}
N 1740 960 1780 960 {lab=hold}
N 1720 1100 1780 1100 {lab=idle}
N 1720 1100 1720 1160 {lab=idle}
N 1720 1160 1720 1300 {lab=idle}
N 1720 1300 1780 1300 {lab=idle}
N 2000 1300 2040 1300 {lab=hold}
N 1820 960 1840 960 {lab=vdd}
N 1840 930 1840 960 {lab=vdd}
N 1820 930 1840 930 {lab=vdd}
N 1820 990 1820 1050 {lab=series}
N 1820 1050 1820 1070 {lab=series}
N 1820 1100 1880 1100 {lab=vdd}
N 1820 1130 1820 1160 {lab=spike}
N 1820 1160 1820 1200 {lab=spike}
N 1820 1200 1820 1270 {lab=spike}
N 2080 1200 2080 1270 {lab=spike}
N 1820 1200 2080 1200 {lab=spike}
N 1820 1300 1840 1300 {lab=vss}
N 1840 1300 1840 1330 {lab=vss}
N 1820 1330 1840 1330 {lab=vss}
N 2080 1300 2100 1300 {lab=vss}
N 2100 1300 2100 1330 {lab=vss}
N 2080 1330 2100 1330 {lab=vss}
N 1820 1330 1820 1440 {lab=vss}
N 2080 1330 2080 1440 {lab=vss}
N 100 1440 280 1440 {lab=vss}
N 280 1440 580 1440 {lab=vss}
N 580 1440 880 1440 {lab=vss}
N 880 1440 1180 1440 {lab=vss}
N 1180 1440 1520 1440 {lab=vss}
N 1520 1440 1820 1440 {lab=vss}
N 1820 1440 2080 1440 {lab=vss}
N 1820 1160 2300 1160 {lab=spike}
C {iopin.sym} 40 800 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vddv}
C {iopin.sym} 40 640 0 1 {name=p3 lab=vss}
C {ipin.sym} 40 300 0 0 {name=p4 lab=vout}
C {ipin.sym} 40 860 0 0 {name=p5 lab=hold}
C {opin.sym} 2900 300 0 0 {name=p6 lab=fire}
C {opin.sym} 2300 1160 0 0 {name=p7 lab=spike}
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
C {lab_pin.sym} 680 470 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 440 0 0 {name=l9 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 880 350 0 0 {name=l10 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 800 410 0 0 {name=l11 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 940 410 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 170 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MN4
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
C {lab_wire.sym} 1300 300 0 0 {name=l14 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 1560 110 0 0 {name=MP11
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 230 0 0 {name=MP12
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MN12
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MN11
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
C {lab_pin.sym} 1500 110 0 0 {name=l16 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1760 440 0 0 {name=l17 sig_type=std_logic lab=fire}
C {lab_wire.sym} 1580 170 0 0 {name=l18 sig_type=std_logic lab=across}
C {lab_pin.sym} 1640 230 0 1 {name=l19 sig_type=std_logic lab=vddv}
C {lab_wire.sym} 1700 300 0 0 {name=l20 sig_type=std_logic lab=held}
C {sky130_fd_pr/pfet_01v8.sym} 2240 110 0 0 {name=MP9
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
C {sky130_fd_pr/pfet_01v8.sym} 2240 230 0 0 {name=MP10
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 440 0 0 {name=MN9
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MN10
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
C {lab_pin.sym} 2200 230 0 0 {name=l22 sig_type=std_logic lab=expired}
C {lab_pin.sym} 2440 440 0 0 {name=l23 sig_type=std_logic lab=expired}
C {lab_wire.sym} 2260 170 0 0 {name=l24 sig_type=std_logic lab=between}
C {lab_pin.sym} 2320 230 0 1 {name=l25 sig_type=std_logic lab=vddv}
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 1030 0 0 {name=MP16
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 1300 0 0 {name=MN16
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
C {lab_pin.sym} 1240 1160 0 1 {name=l33 sig_type=std_logic lab=expired}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1030 0 0 {name=MP17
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MN17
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
C {lab_pin.sym} 1400 1160 0 0 {name=l34 sig_type=std_logic lab=fire}
C {lab_wire.sym} 1640 1160 0 0 {name=l35 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MP5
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MP6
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MN5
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
C {sky130_fd_pr/nfet_01v8.sym} 2060 1300 0 0 {name=MN6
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
C {lab_pin.sym} 2000 1300 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_wire.sym} 1820 1050 0 1 {name=l37 sig_type=std_logic lab=series}
C {lab_pin.sym} 1880 1100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 240 0 0 {name=MP18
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
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MN18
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
C {sky130_fd_pr/pfet_01v8.sym} 2760 240 0 0 {name=MP19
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 360 0 0 {name=MN19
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
C {lab_wire.sym} 2680 300 0 0 {name=l60 sig_type=std_logic lab=pulse_bar}
C {lab_wire.sym} 2420 300 0 0 {name=l61 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2640 240 0 1 {name=l62 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2800 240 0 1 {name=l63 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 2640 360 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 360 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 270 0 0 {name=MP20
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
C {lab_pin.sym} 1000 270 0 0 {name=l66 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1080 270 0 1 {name=l67 sig_type=std_logic lab=vddv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 240 0 0 {name=MN20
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
C {lab_pin.sym} 880 240 0 0 {name=l68 sig_type=std_logic lab=hold}
C {lab_pin.sym} 960 240 0 1 {name=l69 sig_type=std_logic lab=vss}
