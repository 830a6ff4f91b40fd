v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell body} 60 20 0 0 0.4 0.4 {}
T {leak, copy of the reference nmos} 600 490 0 0 0.2 0.2 {layer=8}
T {3 to 8 nA at every corner} 600 505 0 0 0.2 0.2 {layer=8}
T {hold, minimum size} 220 290 0 0 0.2 0.2 {layer=8}
T {smallest reset that ends every pulse} 340 490 0 0 0.2 0.2 {layer=8}
T {under 50 mV at every corner} 340 505 0 0 0.2 0.2 {layer=8}
T {w/l 27, gate held up by vout,} 780 330 0 1 0.2 0.2 {layer=8}
T {2 percent of the charge at tt} 780 345 0 1 0.2 0.2 {layer=8}
T {minimum switch, MC limits the current} 780 490 0 1 0.2 0.2 {layer=8}
T {opens MC between firings, so no dc point} 780 505 0 1 0.2 0.2 {layer=8}
T {published ratio 50, lvt for headroom} 1100 130 0 0 0.2 0.2 {layer=8}
T {follower into a floating vout} 1100 145 0 0 0.2 0.2 {layer=8}
T {published ratio 7.5, series clamp} 1100 280 0 0 0.2 0.2 {layer=8}
T {gate on vddv holds vclamp below vddv - vth} 1100 295 0 0 0.2 0.2 {layer=8}
T {published ratio 0.67, on clear} 1100 490 0 0 0.2 0.2 {layer=8}
T {pulls vout down late in the pulse} 1100 505 0 0 0.2 0.2 {layer=8}
T {hold on vclamp, minimum, keeps it} 1300 490 0 0 0.2 0.2 {layer=8}
T {from following vddv down at sleep entry} 1300 505 0 0 0.2 0.2 {layer=8}
T {gate capacitor, holds the injection} 480 330 0 0 0.2 0.2 {layer=8}
T {of MF under 100 mV} 480 345 0 0 0.2 0.2 {layer=8}
T {hold, minimum size} 1500 490 0 0 0.2 0.2 {layer=8}
N 40 0 1080 0 {lab=vddv}
N 1080 0 1080 70 {lab=vddv}
N 40 560 320 560 {lab=vss}
N 320 560 580 560 {lab=vss}
N 580 560 660 560 {lab=vss}
N 660 560 800 560 {lab=vss}
N 800 560 1080 560 {lab=vss}
N 1080 560 1240 560 {lab=vss}
N 1240 560 1280 560 {lab=vss}
N 1280 560 1360 560 {lab=vss}
N 1360 560 1480 560 {lab=vss}
N 40 100 120 100 {lab=vmem}
N 120 100 200 100 {lab=vmem}
N 200 100 320 100 {lab=vmem}
N 320 100 580 100 {lab=vmem}
N 580 100 800 100 {lab=vmem}
N 800 100 1040 100 {lab=vmem}
N 40 260 160 260 {lab=hold}
N 40 460 280 460 {lab=fire}
N 200 100 200 230 {lab=vmem}
N 200 260 220 260 {lab=vss}
N 220 260 220 290 {lab=vss}
N 200 290 220 290 {lab=vss}
N 200 290 200 330 {lab=vss}
N 320 100 320 430 {lab=vmem}
N 320 460 340 460 {lab=vss}
N 340 460 340 490 {lab=vss}
N 320 490 340 490 {lab=vss}
N 320 490 320 560 {lab=vss}
N 800 100 800 270 {lab=vmem}
N 730 300 800 300 {lab=vss}
N 800 330 800 380 {lab=discharge}
N 800 380 800 430 {lab=discharge}
N 780 460 800 460 {lab=vss}
N 780 460 780 490 {lab=vss}
N 780 490 800 490 {lab=vss}
N 800 490 800 560 {lab=vss}
N 840 460 940 460 {lab=fire}
N 980 460 1040 460 {lab=clear}
N 940 460 940 520 {lab=fire}
N 1080 130 1080 170 {lab=vout}
N 1080 170 1080 220 {lab=vout}
N 1080 100 1150 100 {lab=vss}
N 1000 250 1040 250 {lab=vddv}
N 1080 250 1150 250 {lab=vss}
N 1080 280 1080 300 {lab=vclamp}
N 1080 300 1080 380 {lab=vclamp}
N 1080 380 1080 430 {lab=vclamp}
N 840 300 1080 300 {lab=vclamp}
N 1080 460 1100 460 {lab=vss}
N 1100 460 1100 490 {lab=vss}
N 1080 490 1100 490 {lab=vss}
N 1080 490 1080 560 {lab=vss}
N 1080 170 1360 170 {lab=vout}
N 1360 170 1480 170 {lab=vout}
N 1480 170 1480 430 {lab=vout}
N 1480 170 1560 170 {lab=vout}
N 1400 460 1440 460 {lab=hold}
N 1480 460 1500 460 {lab=vss}
N 1500 460 1500 490 {lab=vss}
N 1480 490 1500 490 {lab=vss}
N 1480 490 1480 560 {lab=vss}
N 580 100 580 430 {lab=vmem}
N 580 460 600 460 {lab=vss}
N 600 460 600 490 {lab=vss}
N 580 490 600 490 {lab=vss}
N 580 490 580 560 {lab=vss}
N 40 380 500 380 {lab=vleak}
N 500 380 500 460 {lab=vleak}
N 500 460 540 460 {lab=vleak}
N 1080 380 1280 380 {lab=vclamp}
N 1280 380 1280 430 {lab=vclamp}
N 1280 460 1300 460 {lab=vss}
N 1300 460 1300 490 {lab=vss}
N 1280 490 1300 490 {lab=vss}
N 1280 490 1280 560 {lab=vss}
N 1220 460 1240 460 {lab=hold}
N 700 380 800 380 {lab=discharge}
N 660 350 660 380 {lab=vss}
N 660 380 660 410 {lab=vss}
N 660 410 660 560 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vddv}
C {iopin.sym} 40 560 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 100 0 1 {name=p3 lab=vmem}
C {iopin.sym} 1560 170 0 0 {name=p4 lab=vout}
C {ipin.sym} 40 380 0 0 {name=p8 lab=vleak}
C {ipin.sym} 40 460 0 0 {name=p5 lab=fire}
C {ipin.sym} 980 460 0 0 {name=p7 lab=clear}
C {ipin.sym} 40 260 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=MHM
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
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MX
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 300 0 1 {name=MC
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 560 460 0 0 {name=ML
L=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 460 0 0 {name=MHC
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
C {sky130_fd_pr/nfet_01v8.sym} 680 380 0 1 {name=MCD
L=1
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
C {lab_pin.sym} 1220 460 0 0 {name=l11 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 1 {name=MF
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 100 0 0 {name=MN
L=0.15
W=7.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 250 0 0 {name=MT
L=0.4
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 460 0 0 {name=MR
L=0.63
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MHO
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
C {lab_pin.sym} 200 330 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 250 0 0 {name=l4 sig_type=std_logic lab=vddv}
C {lab_pin.sym} 1150 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l7 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1400 460 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_wire.sym} 1000 300 0 0 {name=l9 sig_type=std_logic lab=vclamp}
C {lab_wire.sym} 800 420 1 0 {name=l10 sig_type=std_logic lab=discharge}
