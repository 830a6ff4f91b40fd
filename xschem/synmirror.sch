v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddv}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=isyn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vmem}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M_I L=5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p5 lab=vddv}
C {lab_pin.sym} 20 -70 0 1 {name=p6 lab=input_midpoint}
C {lab_pin.sym} 20 -100 0 1 {name=p7 lab=vddv}
C {lab_pin.sym} -20 -100 0 0 {name=p8 lab=isyn}
T {long channel, 1.8 percent mismatch at 1 ua} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M_IC L=1.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p9 lab=input_midpoint}
C {lab_pin.sym} 20 130 0 1 {name=p10 lab=isyn}
C {lab_pin.sym} 20 100 0 1 {name=p11 lab=vddv}
C {lab_pin.sym} -20 100 0 0 {name=p12 lab=vbpc}
T {wide cascode for output compliance} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M_D L=5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p13 lab=vddv}
C {lab_pin.sym} 420 -70 0 1 {name=p14 lab=output_midpoint}
C {lab_pin.sym} 420 -100 0 1 {name=p15 lab=vddv}
C {lab_pin.sym} 380 -100 0 0 {name=p16 lab=isyn}
T {matches m_i, long channel} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M_DC L=1.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p17 lab=output_midpoint}
C {lab_pin.sym} 420 130 0 1 {name=p18 lab=vmem}
C {lab_pin.sym} 420 100 0 1 {name=p19 lab=vddv}
C {lab_pin.sym} 380 100 0 0 {name=p20 lab=vbpc}
T {matches m_ic} 460 40 0 0 0.2 0.2 {}
C {capa.sym} 800 -100 0 0 {name=C_GATE value=3f lvs_ignore=open}
C {lab_pin.sym} 800 -130 0 0 {name=p21 lab=isyn}
C {lab_pin.sym} 800 -70 0 0 {name=p22 lab=vddv}
C {capa.sym} 900 -100 0 0 {name=C_INPUT_MIDPOINT value=2f lvs_ignore=open}
C {lab_pin.sym} 900 -130 0 0 {name=p23 lab=input_midpoint}
C {lab_pin.sym} 900 -70 0 0 {name=p24 lab=vddv}
C {capa.sym} 1000 -100 0 0 {name=C_OUTPUT_MIDPOINT value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 -130 0 0 {name=p25 lab=output_midpoint}
C {lab_pin.sym} 1000 -70 0 0 {name=p26 lab=vddv}
