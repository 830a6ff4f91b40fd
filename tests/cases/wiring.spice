* two cells with capacitors on vmem
.subckt other vmem vss
C1 vmem vss 100f
.ends
.subckt core vdd vss vmem fire
X0 vmem vmem vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw1 fire vmem 4.5e-16
Cw2 vmem vss 2f
Cw3 vdd vss 9.9e-15
Cw4 vddv vmemory 1e-15
.ends core
