* core with no extracted capacitance
.subckt core vdd vss vmem fire
X0 vmem vmem vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends core
