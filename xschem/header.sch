v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always on,} 250 80 0 0 0.2 0.2 {}
T {long for leakage} 250 95 0 0 0.2 0.2 {}
T {always on,} 250 220 0 0 0.2 0.2 {}
T {long for leakage} 250 235 0 0 0.2 0.2 {}
T {minimum} 410 -190 0 1 0.2 0.2 {}
T {pass gate} 410 -175 0 1 0.2 0.2 {}
T {minimum} 410 0 0 1 0.2 0.2 {}
T {keeper gate} 410 15 0 1 0.2 0.2 {}
T {minimum} 730 -190 0 0 0.2 0.2 {}
T {pass gate} 730 -175 0 0 0.2 0.2 {}
T {minimum} 730 0 0 0 0.2 0.2 {}
T {keeper gate} 730 15 0 0 0.2 0.2 {}
T {turns the switch} 930 -300 0 0 0.2 0.2 {}
T {off in 1 ns} 930 -285 0 0 0.2 0.2 {}
T {turns the switch} 930 180 0 0 0.2 0.2 {}
T {on in 1 ns} 930 195 0 0 0.2 0.2 {}
T {drives bias, nand} 1170 -300 0 0 0.2 0.2 {}
T {and keeper} 1170 -285 0 0 0.2 0.2 {}
T {drives bias, nand} 1170 180 0 0 0.2 0.2 {}
T {and keeper} 1170 195 0 0 0.2 0.2 {}
T {always on,} 1410 -300 0 0 0.2 0.2 {}
T {long for leakage} 1410 -285 0 0 0.2 0.2 {}
T {always on,} 1710 -300 0 0 0.2 0.2 {}
T {long for leakage} 1710 -285 0 0 0.2 0.2 {}
T {always on,} 1410 60 0 0 0.2 0.2 {}
T {long for leakage} 1410 75 0 0 0.2 0.2 {}
T {always on,} 1410 220 0 0 0.2 0.2 {}
T {long for leakage} 1410 235 0 0 0.2 0.2 {}
T {drop under 5 mv} 1910 -300 0 0 0.2 0.2 {}
T {at 20 ua} 1910 -285 0 0 0.2 0.2 {}
T {empties 300 ff} 1910 180 0 0 0.2 0.2 {}
T {within 100 ns} 1910 195 0 0 0.2 0.2 {}
T {sleep header} 80 -620 0 0 0.5 0.5 {}
N 200 40 200 110 {lab=fire}
N 200 110 200 180 {lab=fire}
N 240 70 240 110 {lab=fire_low}
N 240 110 240 150 {lab=fire_low}
N 240 210 240 300 {lab=vss}
N 240 40 320 40 {lab=vdd}
N 240 180 320 180 {lab=vss}
N 240 -10 240 10 {lab=vdd}
N 80 110 200 110 {lab=fire}
N 240 110 370 110 {lab=fire_low}
N 370 110 400 110 {lab=fire_low}
N 340 -220 420 -220 {lab=vss}
N 720 -220 800 -220 {lab=vdd}
N 340 -40 420 -40 {lab=vss}
N 720 -40 800 -40 {lab=vdd}
N 460 -220 480 -220 {lab=fire_low}
N 660 -220 680 -220 {lab=fire}
N 460 -40 480 -40 {lab=fire}
N 660 -40 680 -40 {lab=fire_low}
N 80 -280 420 -280 {lab=en}
N 420 -280 720 -280 {lab=en}
N 420 -280 420 -250 {lab=en}
N 720 -280 720 -250 {lab=en}
N 420 -190 420 -150 {lab=latch}
N 420 -150 420 -70 {lab=latch}
N 720 -190 720 -150 {lab=latch}
N 720 -150 720 -110 {lab=latch}
N 720 -110 720 -70 {lab=latch}
N 420 -150 590 -150 {lab=latch}
N 590 -150 720 -150 {lab=latch}
N 420 -10 420 20 {lab=awake}
N 420 20 570 20 {lab=awake}
N 570 20 720 20 {lab=awake}
N 720 -10 720 20 {lab=awake}
N 570 20 570 50 {lab=awake}
N 880 -340 880 -110 {lab=latch}
N 880 -110 880 140 {lab=latch}
N 920 -310 920 -110 {lab=sleep}
N 920 -110 920 110 {lab=sleep}
N 920 -500 920 -370 {lab=vdd}
N 920 170 920 300 {lab=vss}
N 920 -340 1000 -340 {lab=vdd}
N 920 140 1000 140 {lab=vss}
N 720 -110 820 -110 {lab=latch}
N 820 -110 880 -110 {lab=latch}
N 1120 -340 1120 -110 {lab=sleep}
N 1120 -110 1120 140 {lab=sleep}
N 1160 -310 1160 -110 {lab=awake}
N 1160 -110 1160 110 {lab=awake}
N 1160 -500 1160 -370 {lab=vdd}
N 1160 170 1160 300 {lab=vss}
N 1160 -340 1240 -340 {lab=vdd}
N 1160 140 1240 140 {lab=vss}
N 920 -110 940 -110 {lab=sleep}
N 940 -110 1020 -110 {lab=sleep}
N 1020 -110 1120 -110 {lab=sleep}
N 1400 -340 1480 -340 {lab=vdd}
N 1700 -340 1780 -340 {lab=vdd}
N 1400 20 1480 20 {lab=vss}
N 1400 180 1480 180 {lab=vss}
N 1400 -500 1400 -370 {lab=vdd}
N 1700 -500 1700 -370 {lab=vdd}
N 1400 210 1400 300 {lab=vss}
N 1160 -110 1180 -110 {lab=awake}
N 1180 -110 1260 -110 {lab=awake}
N 1260 -110 1360 -110 {lab=awake}
N 1360 -340 1360 -110 {lab=awake}
N 1360 -110 1360 20 {lab=awake}
N 1400 -310 1400 -240 {lab=hold}
N 1400 -240 1400 -10 {lab=hold}
N 1400 -240 1540 -240 {lab=hold}
N 1540 -240 1600 -240 {lab=hold}
N 1600 -240 1700 -240 {lab=hold}
N 1700 -310 1700 -240 {lab=hold}
N 1400 50 1400 100 {lab=stack}
N 1400 100 1400 150 {lab=stack}
N 1600 -340 1660 -340 {lab=ready}
N 1320 180 1360 180 {lab=ready}
N 1900 -340 1980 -340 {lab=vdd}
N 1900 140 1980 140 {lab=vss}
N 1900 -500 1900 -370 {lab=vdd}
N 1900 170 1900 300 {lab=vss}
N 1860 -340 1860 -110 {lab=sleep}
N 1860 -110 1860 140 {lab=sleep}
N 1820 -110 1860 -110 {lab=sleep}
N 1900 -310 1900 -110 {lab=vddv}
N 1900 -110 1900 110 {lab=vddv}
N 1900 -110 2020 -110 {lab=vddv}
N 2020 -110 2120 -110 {lab=vddv}
N 80 -500 920 -500 {lab=vdd}
N 920 -500 1160 -500 {lab=vdd}
N 1160 -500 1400 -500 {lab=vdd}
N 1400 -500 1700 -500 {lab=vdd}
N 1700 -500 1900 -500 {lab=vdd}
N 80 300 240 300 {lab=vss}
N 240 300 920 300 {lab=vss}
N 920 300 1160 300 {lab=vss}
N 1160 300 1400 300 {lab=vss}
N 1400 300 1900 300 {lab=vss}
N 2020 -50 2020 -30 {lab=vss}
N 1020 -50 1020 -30 {lab=vss}
N 1260 -50 1260 -30 {lab=vss}
N 1540 -180 1540 -160 {lab=vss}
N 820 -190 820 -170 {lab=vss}
N 370 170 370 190 {lab=vss}
C {iopin.sym} 80 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 -280 0 0 {name=p3 lab=en}
C {ipin.sym} 80 110 0 0 {name=p4 lab=fire}
C {ipin.sym} 80 240 0 0 {name=p5 lab=ready}
C {iopin.sym} 2120 -110 0 0 {name=p6 lab=vddv}
C {opin.sym} 2120 -420 0 0 {name=p7 lab=awake}
C {opin.sym} 2120 -380 0 0 {name=p8 lab=hold}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 -340 0 0 {name=Mswitch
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 140 0 0 {name=Mdischarge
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 40 0 0 {name=Mfirep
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
C {sky130_fd_pr/nfet_01v8.sym} 220 180 0 0 {name=Mfiren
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 1 {name=Mpassn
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=Mpassp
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 2 0 {name=Mkeepn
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 2 1 {name=Mkeepp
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -340 0 0 {name=Msleepp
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
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=Msleepn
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 -340 0 0 {name=Mawakep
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=Mawaken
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -340 0 0 {name=Mholdpa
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 -340 0 0 {name=Mholdpb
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
C {sky130_fd_pr/nfet_01v8.sym} 1380 20 0 0 {name=Mholdna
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
C {sky130_fd_pr/nfet_01v8.sym} 1380 180 0 0 {name=Mholdnb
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
C {capa.sym} 2020 -80 0 0 {name=C1
value=5f
lvs_ignore=open}
C {capa.sym} 1020 -80 0 0 {name=C2
value=3f
lvs_ignore=open}
C {capa.sym} 1260 -80 0 0 {name=C3
value=3f
lvs_ignore=open}
C {capa.sym} 1540 -210 0 0 {name=C4
value=3f
lvs_ignore=open}
C {capa.sym} 820 -140 2 1 {name=C5
value=1f
lvs_ignore=open}
C {capa.sym} 370 140 0 0 {name=C6
value=1f
lvs_ignore=open}
C {lab_pin.sym} 320 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 180 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 240 -10 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 110 0 1 {name=l4 lab=fire_low}
C {lab_pin.sym} 340 -220 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 800 -220 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 -40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 800 -40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 480 -220 0 1 {name=l9 lab=fire_low}
C {lab_pin.sym} 660 -220 0 0 {name=l10 lab=fire}
C {lab_pin.sym} 480 -40 0 1 {name=l11 lab=fire}
C {lab_pin.sym} 660 -40 0 0 {name=l12 lab=fire_low}
C {lab_pin.sym} 570 50 0 1 {name=l13 lab=awake}
C {lab_wire.sym} 590 -150 0 1 {name=l14 lab=latch}
C {lab_pin.sym} 1000 -340 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 140 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1240 -340 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1240 140 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 940 -110 0 1 {name=l19 lab=sleep}
C {lab_pin.sym} 1480 -340 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1780 -340 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 20 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 180 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 1180 -110 0 1 {name=l24 lab=awake}
C {lab_wire.sym} 1600 -240 0 1 {name=l25 lab=hold}
C {lab_wire.sym} 1400 100 1 0 {name=l26 lab=stack}
C {lab_pin.sym} 1600 -340 0 0 {name=l27 lab=ready}
C {lab_pin.sym} 1320 180 0 0 {name=l28 lab=ready}
C {lab_pin.sym} 1980 -340 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1980 140 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1820 -110 0 0 {name=l31 lab=sleep}
C {lab_pin.sym} 2020 -30 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1260 -30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1540 -160 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 -190 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 370 190 0 1 {name=l37 lab=vss}
