port inout vmem
port inout vss

capacitor cap_mim_m3_1 C1 -w 7.1 -l 7.1 -c0 vmem -c1 vss -why {105 ff, same unit as the bank}
