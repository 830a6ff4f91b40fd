v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always on, hvt for leakage,} 230 -320 0 0 0.2 0.2 {}
T {short so awake kicks it little} 230 -305 0 0 0.2 0.2 {}
T {always on, minimum,} 230 -60 0 0 0.2 0.2 {}
T {short so awake kicks it little} 230 -45 0 0 0.2 0.2 {}
T {diode, l 19, since the kit} 510 -320 0 1 0.2 0.2 {}
T {model's l 20 bin fails at ss,} 510 -305 0 1 0.2 0.2 {}
T {puts vbpc near the mirror} 510 -290 0 1 0.2 0.2 {}
T {cascode vsg plus 0.1 v} 510 -275 0 1 0.2 0.2 {}
T {two thirds of mdiode, 0.1 ua,} 510 -60 0 1 0.2 0.2 {}
T {l 3 holds vbpc on corners} 510 -45 0 1 0.2 0.2 {}
T {lvt, runs from 0.9 v,} 730 -320 0 1 0.2 0.2 {}
T {long for equal branches} 730 -305 0 1 0.2 0.2 {}
T {three units, weak} 730 -60 0 1 0.2 0.2 {}
T {inversion at 0.15 ua} 730 -45 0 1 0.2 0.2 {}
T {matches mmirror} 990 -320 0 0 0.2 0.2 {}
T {twelve units, common} 990 -60 0 0 0.2 0.2 {}
T {centroid, loop gain 0.4} 990 -45 0 0 0.2 0.2 {}
T {pulls pbias down} 1590 -40 0 0 0.2 0.2 {}
T {while kick is high} 1590 -25 0 0 0.2 0.2 {}
T {charges the timer} 1630 -320 0 0 0.2 0.2 {}
T {from the reference} 1630 -305 0 0 0.2 0.2 {}
T {kick lasts} 1775 -45 0 0 0.2 0.2 {}
T {15 to 30 ns} 1775 -30 0 0 0.2 0.2 {}
T {empties the timer} 1990 -40 0 1 0.2 0.2 {}
T {within 10 ns} 1990 -25 0 1 0.2 0.2 {}
T {on vdd, so kick stays driven as vddv collapses,} 2170 -320 0 0 0.2 0.2 {}
T {weak, so its edge kicks ready little} 2170 -305 0 0 0.2 0.2 {}
T {long, limits} 2170 -60 0 0 0.2 0.2 {}
T {crowbar current} 2170 -45 0 0 0.2 0.2 {}
T {slow, no ready} 2410 -320 0 0 0.2 0.2 {}
T {glitch at power-up} 2410 -305 0 0 0.2 0.2 {}
T {holds ready low} 2410 -60 0 0 0.2 0.2 {}
T {at power-up} 2410 -45 0 0 0.2 0.2 {}
T {bias reference and start-up} 80 -780 0 0 0.5 0.5 {}
T {ten 36 um segments, about} 1000 450 0 0 0.2 0.2 {}
T {370 kohm, 53 mv at 0.15 ua} 1000 465 0 0 0.2 0.2 {}
T {layout dummies} 1410 450 0 0 0.2 0.2 {}
T {at both ends} 1410 465 0 0 0.2 0.2 {}
N 180 -360 180 -230 {lab=awake}
N 180 -230 180 -100 {lab=awake}
N 220 -330 220 -230 {lab=sleep}
N 220 -230 220 -130 {lab=sleep}
N 220 -620 220 -390 {lab=vdd}
N 220 -70 220 560 {lab=vss}
N 220 -360 300 -360 {lab=vdd}
N 220 -100 300 -100 {lab=vss}
N 80 -230 180 -230 {lab=awake}
N 220 -230 290 -230 {lab=sleep}
N 290 -230 340 -230 {lab=sleep}
N 290 -170 290 -150 {lab=vss}
N 440 -100 520 -100 {lab=vss}
N 520 -70 520 560 {lab=vss}
N 520 -410 520 -270 {lab=vbpc}
N 580 -440 580 -270 {lab=vbpc}
N 520 -270 520 -230 {lab=vbpc}
N 520 -230 520 -130 {lab=vbpc}
N 520 -270 580 -270 {lab=vbpc}
N 480 -230 520 -230 {lab=vbpc}
N 460 -230 480 -230 {lab=vbpc}
N 480 -170 480 -150 {lab=vss}
N 560 -100 600 -100 {lab=vleak}
N 600 -190 600 -100 {lab=vleak}
N 600 -190 640 -190 {lab=vleak}
N 640 -190 740 -190 {lab=vleak}
N 660 -360 740 -360 {lab=vdd}
N 660 -100 740 -100 {lab=vss}
N 980 -360 1060 -360 {lab=vdd}
N 980 -100 1040 -100 {lab=vss}
N 740 -660 740 -390 {lab=vddv}
N 980 -660 980 -390 {lab=vddv}
N 740 -330 740 -190 {lab=vleak}
N 740 -190 740 -150 {lab=vleak}
N 740 -150 740 -130 {lab=vleak}
N 740 -150 820 -150 {lab=vleak}
N 820 -150 820 -100 {lab=vleak}
N 780 -100 820 -100 {lab=vleak}
N 820 -100 860 -100 {lab=vleak}
N 860 -100 940 -100 {lab=vleak}
N 780 -360 900 -360 {lab=pbias}
N 900 -360 940 -360 {lab=pbias}
N 980 -330 980 -310 {lab=pbias}
N 980 -310 980 -230 {lab=pbias}
N 980 -230 980 -130 {lab=pbias}
N 900 -310 980 -310 {lab=pbias}
N 900 -360 900 -310 {lab=pbias}
N 980 -70 980 -60 {lab=sense}
N 980 -60 980 10 {lab=sense}
N 740 -70 740 560 {lab=vss}
N 860 -40 860 -20 {lab=vss}
N 980 -230 1000 -230 {lab=pbias}
N 1000 -230 1100 -230 {lab=pbias}
N 1100 -230 1560 -230 {lab=pbias}
N 1100 -170 1100 -150 {lab=vss}
N 1500 -100 1560 -100 {lab=vss}
N 1620 -360 1700 -360 {lab=vdd}
N 1560 -360 1580 -360 {lab=pbias}
N 1560 -360 1560 -230 {lab=pbias}
N 1560 -230 1560 -130 {lab=pbias}
N 1560 -70 1560 560 {lab=vss}
N 1600 -100 1620 -100 {lab=kick}
N 1620 -660 1620 -390 {lab=vddv}
N 1620 -330 1620 -230 {lab=timer}
N 1620 -230 1640 -230 {lab=timer}
N 1640 -230 1760 -230 {lab=timer}
N 1760 -230 1840 -230 {lab=timer}
N 1840 -230 2000 -230 {lab=timer}
N 2000 -230 2120 -230 {lab=timer}
N 1840 -310 1840 -290 {lab=vss}
N 1760 -230 1760 -130 {lab=timer}
N 1760 -70 1760 560 {lab=vss}
N 1920 -100 2000 -100 {lab=vss}
N 2000 -230 2000 -130 {lab=timer}
N 2000 -70 2000 560 {lab=vss}
N 2040 -100 2060 -100 {lab=sleep}
N 2120 -360 2120 -230 {lab=timer}
N 2120 -230 2120 -100 {lab=timer}
N 2160 -330 2160 -230 {lab=kick}
N 2160 -230 2160 -130 {lab=kick}
N 2160 -440 2160 -390 {lab=vdd}
N 2160 -70 2160 560 {lab=vss}
N 2160 -360 2240 -360 {lab=vdd}
N 2160 -100 2240 -100 {lab=vss}
N 2160 -230 2180 -230 {lab=kick}
N 2180 -230 2260 -230 {lab=kick}
N 2260 -230 2360 -230 {lab=kick}
N 2260 -170 2260 -150 {lab=vss}
N 2360 -360 2360 -230 {lab=kick}
N 2360 -230 2360 -100 {lab=kick}
N 2400 -330 2400 -230 {lab=ready}
N 2400 -230 2400 -130 {lab=ready}
N 2400 -660 2400 -390 {lab=vddv}
N 2400 -70 2400 560 {lab=vss}
N 2400 -360 2480 -360 {lab=vdd}
N 2400 -100 2480 -100 {lab=vss}
N 2400 -230 2520 -230 {lab=ready}
N 2520 -230 2640 -230 {lab=ready}
N 2520 -170 2520 -150 {lab=vss}
N 80 -660 520 -660 {lab=vddv}
N 520 -660 740 -660 {lab=vddv}
N 740 -660 980 -660 {lab=vddv}
N 980 -660 1620 -660 {lab=vddv}
N 1620 -660 2160 -660 {lab=vddv}
N 2160 -660 2400 -660 {lab=vddv}
N 80 -620 220 -620 {lab=vdd}
N 80 560 220 560 {lab=vss}
N 220 560 520 560 {lab=vss}
N 520 560 740 560 {lab=vss}
N 740 560 1360 560 {lab=vss}
N 1360 560 1560 560 {lab=vss}
N 1560 560 1760 560 {lab=vss}
N 1760 560 2000 560 {lab=vss}
N 2000 560 2160 560 {lab=vss}
N 2160 560 2400 560 {lab=vss}
N 520 -660 520 -470 {lab=vddv}
N 440 -440 520 -440 {lab=vdd}
N 560 -440 580 -440 {lab=vbpc}
N 980 70 980 90 {lab=string}
N 1190 70 1190 90 {lab=string}
N 980 150 980 170 {lab=string}
N 1190 150 1190 170 {lab=string}
N 980 230 980 250 {lab=string}
N 1190 230 1190 250 {lab=string}
N 980 310 980 330 {lab=string}
N 1190 310 1190 330 {lab=string}
N 980 390 980 420 {lab=string}
N 980 420 1190 420 {lab=string}
N 1190 420 1190 390 {lab=string}
N 1190 10 1190 -10 {lab=vss}
N 1400 10 1360 10 {lab=vss}
N 1380 40 1360 40 {lab=vss}
N 1400 70 1360 70 {lab=vss}
N 1400 330 1360 330 {lab=vss}
N 1380 360 1360 360 {lab=vss}
N 1400 390 1360 390 {lab=vss}
N 1360 10 1360 40 {lab=vss}
N 1360 40 1360 70 {lab=vss}
N 1360 70 1360 330 {lab=vss}
N 1360 330 1360 360 {lab=vss}
N 1360 360 1360 390 {lab=vss}
N 1360 390 1360 560 {lab=vss}
C {iopin.sym} 80 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 -660 0 1 {name=p2 lab=vddv}
C {iopin.sym} 80 560 0 1 {name=p3 lab=vss}
C {ipin.sym} 80 -230 0 0 {name=p4 lab=awake}
C {opin.sym} 2640 -300 0 0 {name=p5 lab=vbpc}
C {opin.sym} 2640 -160 0 0 {name=p7 lab=vleak}
C {opin.sym} 2640 -230 0 0 {name=p6 lab=ready}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 1 {name=Mdiode
W=3
L=2
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=Mdegenerate
W=12
L=2
nf=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -360 0 1 {name=Mmirror
W=4
L=4
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -360 0 0 {name=Mload
W=4
L=4
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 1 {name=Mcopy
W=2.5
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -440 0 1 {name=Mcascode
W=0.42
L=19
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
C {sky130_fd_pr/res_high_po_0p35.sym} 980 40 0 0 {name=Rreference1
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 120 0 0 {name=Rreference2
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 200 0 0 {name=Rreference3
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 280 0 0 {name=Rreference4
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 360 0 0 {name=Rreference5
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 360 0 0 {name=Rreference6
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 280 0 0 {name=Rreference7
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 200 0 0 {name=Rreference8
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 120 0 0 {name=Rreference9
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 40 0 0 {name=Rreference10
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 40 0 0 {name=Rdummy1
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 360 0 0 {name=Rdummy2
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 1 {name=Mkick
W=0.42
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -360 0 0 {name=Mtimer
W=0.42
L=2
nf=1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -100 0 0 {name=Ctimer model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -100 0 1 {name=Mreset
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -360 0 0 {name=Msleepp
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Msleepn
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
C {sky130_fd_pr/pfet_01v8.sym} 2140 -360 0 0 {name=Mkickp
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -100 0 0 {name=Mkickn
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
C {sky130_fd_pr/pfet_01v8.sym} 2380 -360 0 0 {name=Mreadyp
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 -100 0 0 {name=Mreadyn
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
C {capa.sym} 860 -70 0 0 {name=C1
value=2f
lvs_ignore=open}
C {capa.sym} 1100 -200 0 0 {name=C2
value=2f
lvs_ignore=open}
C {capa.sym} 480 -200 0 0 {name=C3
value=3f
lvs_ignore=open}
C {capa.sym} 1840 -260 2 1 {name=C4
value=1f
lvs_ignore=open}
C {capa.sym} 2260 -200 0 0 {name=C5
value=1f
lvs_ignore=open}
C {capa.sym} 2520 -200 0 0 {name=C6
value=2f
lvs_ignore=open}
C {capa.sym} 290 -200 0 0 {name=C7
value=1f
lvs_ignore=open}
C {lab_pin.sym} 300 -360 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 2160 -440 3 0 {name=l90 lab=vdd}
C {lab_pin.sym} 300 -100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l3 lab=sleep}
C {lab_pin.sym} 290 -150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 440 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 460 -230 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 480 -150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 660 -360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 660 -100 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1060 -360 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 -100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 860 -20 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 640 -190 0 1 {name=l15 lab=vleak}
C {lab_wire.sym} 980 -60 3 0 {name=l16 lab=sense}
C {lab_wire.sym} 1000 -230 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1100 -150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1500 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 -360 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l21 lab=kick}
C {lab_wire.sym} 1640 -230 0 1 {name=l22 lab=timer}
C {lab_pin.sym} 1840 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1920 -100 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2060 -100 0 1 {name=l25 lab=sleep}
C {lab_pin.sym} 2240 -360 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2240 -100 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 2180 -230 0 1 {name=l28 lab=kick}
C {lab_pin.sym} 2260 -150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2480 -360 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2480 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2520 -150 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 440 -440 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 960 40 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 960 120 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 960 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 960 360 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1170 360 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1170 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1170 200 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1170 120 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1170 40 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1190 -10 0 1 {name=l46 lab=vss}
