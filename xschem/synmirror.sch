v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w/l 48 keeps isyn above 0.5 v} 370 -285 0 1 0.2 0.2 {}
T {at 2 ua at the slow corner, 12 um2} 370 -270 0 1 0.2 0.2 {}
T {small gate, so the wake dumps no charge} 370 -255 0 1 0.2 0.2 {}
T {w/l 12, vdsat 80 mv at 2 ua} 370 -85 0 1 0.2 0.2 {}
T {for output compliance} 370 -70 0 1 0.2 0.2 {}
T {matches m_i, four fingers} 670 -285 0 0 0.2 0.2 {}
T {matches m_ic, two fingers} 670 -85 0 0 0.2 0.2 {}
T {synapse current mirror} 80 -520 0 0 0.5 0.5 {}
N 300 -320 380 -320 {lab=vdd}
N 300 -120 380 -120 {lab=vdd}
N 660 -320 740 -320 {lab=vdd}
N 660 -120 740 -120 {lab=vdd}
N 80 -420 380 -420 {lab=vddv}
N 380 -420 660 -420 {lab=vddv}
N 380 -420 380 -350 {lab=vddv}
N 660 -420 660 -350 {lab=vddv}
N 420 -320 520 -320 {lab=isyn}
N 520 -320 620 -320 {lab=isyn}
N 380 -290 380 -220 {lab=input_midpoint}
N 380 -220 380 -150 {lab=input_midpoint}
N 660 -290 660 -220 {lab=output_midpoint}
N 660 -220 660 -150 {lab=output_midpoint}
N 420 -120 560 -120 {lab=vbpc}
N 560 -120 620 -120 {lab=vbpc}
N 560 -120 560 20 {lab=vbpc}
N 80 20 560 20 {lab=vbpc}
N 380 -90 380 -50 {lab=isyn}
N 380 -50 380 -20 {lab=isyn}
N 180 -20 380 -20 {lab=isyn}
N 80 -20 180 -20 {lab=isyn}
N 380 -50 520 -50 {lab=isyn}
N 520 -320 520 -50 {lab=isyn}
N 660 -90 660 -20 {lab=vmem}
N 660 -20 900 -20 {lab=vmem}
N 180 -100 180 -80 {lab=vddv}
N 360 -220 380 -220 {lab=input_midpoint}
N 180 -220 360 -220 {lab=input_midpoint}
N 180 -300 180 -280 {lab=vddv}
N 660 -220 680 -220 {lab=output_midpoint}
N 680 -220 860 -220 {lab=output_midpoint}
N 860 -300 860 -280 {lab=vddv}
C {iopin.sym} 80 -480 0 1 {name=p0 lab=vdd}
C {iopin.sym} 80 -420 0 1 {name=p1 lab=vddv}
C {iopin.sym} 80 -20 0 1 {name=p2 lab=isyn}
C {ipin.sym} 80 20 0 0 {name=p3 lab=vbpc}
C {iopin.sym} 900 -20 0 0 {name=p4 lab=vmem}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 1 {name=M_I
W=24
L=0.5
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 1 {name=M_IC
W=12
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -320 0 0 {name=M_D
W=24
L=0.5
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -120 0 0 {name=M_DC
W=12
L=1
nf=2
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
C {capa.sym} 180 -50 2 0 {name=C_GATE
value=5f
lvs_ignore=open}
C {capa.sym} 180 -250 2 0 {name=C_INPUT_MIDPOINT
value=3f
lvs_ignore=open}
C {capa.sym} 860 -250 2 1 {name=C_OUTPUT_MIDPOINT
value=3f
lvs_ignore=open}
C {lab_pin.sym} 300 -320 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 740 -320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 740 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=vddv}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=vddv}
C {lab_pin.sym} 860 -300 0 1 {name=l7 lab=vddv}
C {lab_wire.sym} 360 -220 0 0 {name=l8 lab=input_midpoint}
C {lab_wire.sym} 680 -220 0 1 {name=l9 lab=output_midpoint}
