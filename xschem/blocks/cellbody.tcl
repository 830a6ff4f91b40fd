port inout vddv
port inout vss
port inout vmem
port inout vout
port in fire
port in hold

device nfet_01v8_lvt MN -w 7.5 -l 0.15 -d vddv -g vmem -s vout -b vss -why {published ratio 50, lvt for headroom} -why {follower into a floating vout}
device nfet_01v8 MT -w 3 -l 0.4 -d vout -g vddv -s vclamp -b vss -why {published ratio 7.5, series clamp} -why {gate on vddv holds vclamp below vddv - vth}
device nfet_01v8_lvt MR -w 0.42 -l 0.63 -d vclamp -g fire -s vss -b vss -why {published ratio 0.67} -why {weaker than MN, so vout falls only after vmem}
row
device nfet_01v8_lvt MC -w 0.42 -l 0.84 -d vmem -g vclamp -s discharge -b vss -why {published ratio 0.5}
device nfet_01v8 MF -w 0.42 -l 0.15 -d discharge -g fire -s vss -b vss -why {minimum switch, MC limits the current} -why {opens MC between firings, so no dc point}
device nfet_01v8 MX -w 2 -l 0.15 -d vmem -g fire -s vss -b vss -why {reset, empties 0.13 pF in under 1 ns} -why {standard vt to keep leakage off vmem}
row
device nfet_01v8 MHM -w 0.42 -l 0.15 -d vmem -g hold -s vss -b vss -why {hold, minimum size}
device nfet_01v8 MHO -w 0.42 -l 0.15 -d vout -g hold -s vss -b vss -why {hold, minimum size}

load CW1 -value 3f -p vmem -m vss
load CW2 -value 3f -p vout -m vss
load CW3 -value 1f -p vclamp -m vss
