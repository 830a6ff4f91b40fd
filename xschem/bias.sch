v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always on,} 230 -320 0 0 0.2 0.2 {}
T {long for leakage} 230 -305 0 0 0.2 0.2 {}
T {always on,} 230 -60 0 0 0.2 0.2 {}
T {long for leakage} 230 -45 0 0 0.2 0.2 {}
T {weak diode, mirror} 510 -320 0 1 0.2 0.2 {}
T {vsg plus 0.2 v} 510 -305 0 1 0.2 0.2 {}
T {copy of mdiode,} 510 -60 0 1 0.2 0.2 {}
T {0.5 ua} 510 -45 0 1 0.2 0.2 {}
T {lvt, runs} 730 -320 0 1 0.2 0.2 {}
T {from 0.9 v} 730 -305 0 1 0.2 0.2 {}
T {weak inversion} 730 -60 0 1 0.2 0.2 {}
T {at 0.5 ua} 730 -45 0 1 0.2 0.2 {}
T {matches mmirror} 990 -320 0 0 0.2 0.2 {}
T {four units, loop} 990 -60 0 0 0.2 0.2 {}
T {gain near 0.4} 990 -45 0 0 0.2 0.2 {}
T {about 110 kohm,} 1000 100 0 0 0.2 0.2 {}
T {55 mv at 0.5 ua} 1000 115 0 0 0.2 0.2 {}
T {pulls pbias down} 1250 -40 0 0 0.2 0.2 {}
T {while kick is high} 1250 -25 0 0 0.2 0.2 {}
T {charges the timer} 1290 -320 0 0 0.2 0.2 {}
T {from the reference} 1290 -305 0 0 0.2 0.2 {}
T {kick lasts} 1435 -45 0 0 0.2 0.2 {}
T {15 to 30 ns} 1435 -30 0 0 0.2 0.2 {}
T {empties the timer} 1650 -40 0 1 0.2 0.2 {}
T {within 10 ns} 1650 -25 0 1 0.2 0.2 {}
T {kick follows vddv} 1830 -320 0 0 0.2 0.2 {}
T {at power-up} 1830 -305 0 0 0.2 0.2 {}
T {long, limits} 1830 -60 0 0 0.2 0.2 {}
T {crowbar current} 1830 -45 0 0 0.2 0.2 {}
T {slow, no ready} 2070 -320 0 0 0.2 0.2 {}
T {glitch at power-up} 2070 -305 0 0 0.2 0.2 {}
T {holds ready low} 2070 -60 0 0 0.2 0.2 {}
T {at power-up} 2070 -45 0 0 0.2 0.2 {}
T {bias reference and start-up} 80 -620 0 0 0.5 0.5 {}
N 180 -360 180 -230 {lab=awake}
N 180 -230 180 -100 {lab=awake}
N 220 -330 220 -230 {lab=sleep}
N 220 -230 220 -130 {lab=sleep}
N 220 -460 220 -390 {lab=vdd}
N 220 -70 220 160 {lab=vss}
N 220 -360 300 -360 {lab=vdd}
N 220 -100 300 -100 {lab=vss}
N 80 -230 180 -230 {lab=awake}
N 220 -230 290 -230 {lab=sleep}
N 290 -230 340 -230 {lab=sleep}
N 290 -170 290 -150 {lab=vss}
N 440 -360 520 -360 {lab=vddv}
N 440 -100 520 -100 {lab=vss}
N 520 -500 520 -390 {lab=vddv}
N 520 -70 520 160 {lab=vss}
N 520 -330 520 -270 {lab=vbpc}
N 520 -270 520 -230 {lab=vbpc}
N 520 -230 520 -130 {lab=vbpc}
N 520 -270 580 -270 {lab=vbpc}
N 580 -360 580 -270 {lab=vbpc}
N 560 -360 580 -360 {lab=vbpc}
N 480 -230 520 -230 {lab=vbpc}
N 460 -230 480 -230 {lab=vbpc}
N 480 -170 480 -150 {lab=vss}
N 560 -100 600 -100 {lab=nbias}
N 600 -190 600 -100 {lab=nbias}
N 600 -190 640 -190 {lab=nbias}
N 640 -190 740 -190 {lab=nbias}
N 660 -360 740 -360 {lab=vddv}
N 660 -100 740 -100 {lab=vss}
N 980 -360 1060 -360 {lab=vddv}
N 980 -100 1040 -100 {lab=vss}
N 740 -500 740 -390 {lab=vddv}
N 980 -500 980 -390 {lab=vddv}
N 740 -330 740 -190 {lab=nbias}
N 740 -190 740 -150 {lab=nbias}
N 740 -150 740 -130 {lab=nbias}
N 740 -150 820 -150 {lab=nbias}
N 820 -150 820 -100 {lab=nbias}
N 780 -100 820 -100 {lab=nbias}
N 820 -100 860 -100 {lab=nbias}
N 860 -100 940 -100 {lab=nbias}
N 780 -360 900 -360 {lab=pbias}
N 900 -360 940 -360 {lab=pbias}
N 980 -330 980 -310 {lab=pbias}
N 980 -310 980 -230 {lab=pbias}
N 980 -230 980 -130 {lab=pbias}
N 900 -310 980 -310 {lab=pbias}
N 900 -360 900 -310 {lab=pbias}
N 980 -70 980 -60 {lab=sense}
N 980 -60 980 30 {lab=sense}
N 740 -70 740 160 {lab=vss}
N 980 90 980 160 {lab=vss}
N 900 60 960 60 {lab=vss}
N 860 -40 860 -20 {lab=vss}
N 980 -230 1000 -230 {lab=pbias}
N 1000 -230 1100 -230 {lab=pbias}
N 1100 -230 1220 -230 {lab=pbias}
N 1100 -170 1100 -150 {lab=vss}
N 1160 -100 1220 -100 {lab=vss}
N 1280 -360 1360 -360 {lab=vddv}
N 1220 -360 1240 -360 {lab=pbias}
N 1220 -360 1220 -230 {lab=pbias}
N 1220 -230 1220 -130 {lab=pbias}
N 1220 -70 1220 160 {lab=vss}
N 1260 -100 1280 -100 {lab=kick}
N 1280 -500 1280 -390 {lab=vddv}
N 1280 -330 1280 -230 {lab=timer}
N 1280 -230 1300 -230 {lab=timer}
N 1300 -230 1420 -230 {lab=timer}
N 1420 -230 1500 -230 {lab=timer}
N 1500 -230 1660 -230 {lab=timer}
N 1660 -230 1780 -230 {lab=timer}
N 1500 -310 1500 -290 {lab=vss}
N 1420 -230 1420 -130 {lab=timer}
N 1420 -70 1420 160 {lab=vss}
N 1580 -100 1660 -100 {lab=vss}
N 1660 -230 1660 -130 {lab=timer}
N 1660 -70 1660 160 {lab=vss}
N 1700 -100 1720 -100 {lab=sleep}
N 1780 -360 1780 -230 {lab=timer}
N 1780 -230 1780 -100 {lab=timer}
N 1820 -330 1820 -230 {lab=kick}
N 1820 -230 1820 -130 {lab=kick}
N 1820 -500 1820 -390 {lab=vddv}
N 1820 -70 1820 160 {lab=vss}
N 1820 -360 1900 -360 {lab=vddv}
N 1820 -100 1900 -100 {lab=vss}
N 1820 -230 1840 -230 {lab=kick}
N 1840 -230 1920 -230 {lab=kick}
N 1920 -230 2020 -230 {lab=kick}
N 1920 -170 1920 -150 {lab=vss}
N 2020 -360 2020 -230 {lab=kick}
N 2020 -230 2020 -100 {lab=kick}
N 2060 -330 2060 -230 {lab=ready}
N 2060 -230 2060 -130 {lab=ready}
N 2060 -500 2060 -390 {lab=vddv}
N 2060 -70 2060 160 {lab=vss}
N 2060 -360 2140 -360 {lab=vddv}
N 2060 -100 2140 -100 {lab=vss}
N 2060 -230 2180 -230 {lab=ready}
N 2180 -230 2300 -230 {lab=ready}
N 2180 -170 2180 -150 {lab=vss}
N 80 -500 520 -500 {lab=vddv}
N 520 -500 740 -500 {lab=vddv}
N 740 -500 980 -500 {lab=vddv}
N 980 -500 1280 -500 {lab=vddv}
N 1280 -500 1820 -500 {lab=vddv}
N 1820 -500 2060 -500 {lab=vddv}
N 80 -460 220 -460 {lab=vdd}
N 80 160 220 160 {lab=vss}
N 220 160 520 160 {lab=vss}
N 520 160 740 160 {lab=vss}
N 740 160 980 160 {lab=vss}
N 980 160 1220 160 {lab=vss}
N 1220 160 1420 160 {lab=vss}
N 1420 160 1660 160 {lab=vss}
N 1660 160 1820 160 {lab=vss}
N 1820 160 2060 160 {lab=vss}
C {iopin.sym} 80 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 -500 0 1 {name=p2 lab=vddv}
C {iopin.sym} 80 160 0 1 {name=p3 lab=vss}
C {ipin.sym} 80 -230 0 0 {name=p4 lab=awake}
C {opin.sym} 2300 -300 0 0 {name=p5 lab=vbpc}
C {opin.sym} 2300 -230 0 0 {name=p6 lab=ready}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 1 {name=Mdiode
W=4
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=Mdegenerate
W=16
L=2
nf=4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 980 60 0 0 {name=Rreference
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -360 0 1 {name=Mmirror
W=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -360 0 0 {name=Mload
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 1 {name=Mcopy
W=4
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -360 0 1 {name=Mcascode
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 1 {name=Mkick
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -360 0 0 {name=Mtimer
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -100 0 0 {name=Ctimer model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 1 {name=Mreset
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
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=Mkickp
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=Mkickn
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
C {sky130_fd_pr/pfet_01v8.sym} 2040 -360 0 0 {name=Mreadyp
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 -100 0 0 {name=Mreadyn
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
C {capa.sym} 1500 -260 2 1 {name=C4
value=1f
lvs_ignore=open}
C {capa.sym} 1920 -200 0 0 {name=C5
value=1f
lvs_ignore=open}
C {capa.sym} 2180 -200 0 0 {name=C6
value=2f
lvs_ignore=open}
C {capa.sym} 290 -200 0 0 {name=C7
value=1f
lvs_ignore=open}
C {lab_pin.sym} 300 -360 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l3 lab=sleep}
C {lab_pin.sym} 290 -150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 440 -360 0 0 {name=l5 lab=vddv}
C {lab_pin.sym} 440 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 460 -230 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 480 -150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 660 -360 0 0 {name=l9 lab=vddv}
C {lab_pin.sym} 660 -100 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1060 -360 0 1 {name=l11 lab=vddv}
C {lab_pin.sym} 1040 -100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 900 60 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 860 -20 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 640 -190 0 1 {name=l15 lab=nbias}
C {lab_wire.sym} 980 -60 3 0 {name=l16 lab=sense}
C {lab_wire.sym} 1000 -230 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1100 -150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1160 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1360 -360 0 1 {name=l20 lab=vddv}
C {lab_pin.sym} 1280 -100 0 1 {name=l21 lab=kick}
C {lab_wire.sym} 1300 -230 0 1 {name=l22 lab=timer}
C {lab_pin.sym} 1500 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l25 lab=sleep}
C {lab_pin.sym} 1900 -360 0 1 {name=l26 lab=vddv}
C {lab_pin.sym} 1900 -100 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 1840 -230 0 1 {name=l28 lab=kick}
C {lab_pin.sym} 1920 -150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2140 -360 0 1 {name=l30 lab=vddv}
C {lab_pin.sym} 2140 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2180 -150 0 1 {name=l32 lab=vss}
