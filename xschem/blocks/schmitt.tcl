port inout vdd
port inout vddv
port inout vss
port in vout
port in hold
port out fire
port out spike

device pfet_01v8 MP1 -w 0.42 -l 4 -d upper -g vout -s vddv -b vddv -why {long and weak, limits the static current}
device pfet_01v8 MP2 -w 0.42 -l 4 -d trip -g vout -s upper -b vddv -why {as MP1}
device nfet_01v8_lvt MN2 -w 4 -l 0.5 -d trip -g vout -s lower -b vss -why {lvt and wide, rising threshold near 0.4 V} -why {so vout needs little headroom above vmem - vth}
device nfet_01v8_lvt MN1 -w 4 -l 0.5 -d lower -g vout -s vss -b vss -why {as MN2}

row
device pfet_01v8 MP3 -w 0.42 -l 1 -d vss -g trip -s upper -b vddv -why {falling-edge feedback}
device nfet_01v8 MN3 -w 0.42 -l 2 -d feedback -g trip -s lower -b vss -why {rising-edge feedback, short so trip stays light}
device nfet_01v8 MN8 -w 0.42 -l 14 -d vddv -g vddv -s feedback -b vss -why {long series device keeps the feedback weak} -why {and the rising threshold low}
device pfet_01v8 MP4 -w 0.84 -l 0.15 -d set -g trip -s vddv -b vddv -why {sets the pulse latch}
device nfet_01v8 MN4 -w 0.42 -l 0.15 -d set -g trip -s vss -b vss -why {minimum, only the latch input}

row
note {isolation nor on vdd, spike = fire while hold is released}
note {series pmos doubled for the flip-flop clock pin and 20 fF}
note {hold covers the power-up of vddv, when}
note {the pulse latch can start set}
device pfet_01v8 MP5 -w 1.68 -l 0.15 -d series -g hold -s vdd -b vdd -why {series pmos doubled, flip-flop clock pin and 20 fF}
device pfet_01v8 MP6 -w 1.68 -l 0.15 -d spike -g idle -s series -b vdd -why {series pmos doubled, flip-flop clock pin and 20 fF}
device nfet_01v8 MN5 -w 0.84 -l 0.15 -d spike -g idle -s vss -b vss -why {edge matched to the pmos pair}
device nfet_01v8 MN6 -w 0.42 -l 0.15 -d spike -g hold -s vss -b vss -why {minimum, holds spike low asleep}

row
note {pulse latch, nor of held and expired drives fire}
note {fire drives about 20 fF of reset gates and latches}
device pfet_01v8 MP9 -w 1.68 -l 0.15 -d between -g held -s vddv -b vddv -why {series pmos doubled, fire drives about 20 fF}
device pfet_01v8 MP10 -w 1.68 -l 0.15 -d fire -g expired -s between -b vddv -why {series pmos doubled, fire drives about 20 fF}
device nfet_01v8 MN9 -w 0.84 -l 0.15 -d fire -g held -s vss -b vss -why {pull-down for the 20 fF on fire}
device nfet_01v8 MN10 -w 0.84 -l 0.15 -d fire -g expired -s vss -b vss -why {pull-down for the 20 fF on fire}

row
note {second nor, a short set still latches a full pulse}
device pfet_01v8 MP11 -w 0.84 -l 0.15 -d across -g fire -s vddv -b vddv -why {minimum nor, series pmos doubled}
device pfet_01v8 MP12 -w 0.84 -l 0.15 -d held -g set -s across -b vddv -why {minimum nor, series pmos doubled}
device nfet_01v8 MN11 -w 0.42 -l 0.15 -d held -g fire -s vss -b vss -why {minimum, latch feedback}
device nfet_01v8 MN12 -w 0.42 -l 0.15 -d held -g set -s vss -b vss -why {minimum, a short set still latches}

row
note {four long inverters time the pulse, about 7 ns at typical}
note {and long enough to empty the membrane and the bank}
device pfet_01v8 MP13 -w 0.42 -l 2 -d late1 -g fire -s vddv -b vddv -why {2 um channel, about 1.5 ns a stage}
device nfet_01v8 MN13 -w 0.42 -l 2 -d late1 -g fire -s vss -b vss -why {2 um channel, about 1.5 ns a stage}
device pfet_01v8 MP14 -w 0.42 -l 2 -d late2 -g late1 -s vddv -b vddv -why {as MP13}
device nfet_01v8 MN14 -w 0.42 -l 2 -d late2 -g late1 -s vss -b vss -why {as MN13}
device pfet_01v8 MP15 -w 0.42 -l 2 -d late3 -g late2 -s vddv -b vddv -why {as MP13}
device nfet_01v8 MN15 -w 0.42 -l 2 -d late3 -g late2 -s vss -b vss -why {as MN13}
device pfet_01v8 MP16 -w 0.42 -l 2 -d expired -g late3 -s vddv -b vddv -why {as MP13}
device nfet_01v8 MN16 -w 0.42 -l 2 -d expired -g late3 -s vss -b vss -why {as MN13}

row
note {idle is the complement of fire for the output nor}
device pfet_01v8 MP17 -w 0.84 -l 0.15 -d idle -g fire -s vddv -b vddv -why {minimum, drives the output nor}
device nfet_01v8 MN17 -w 0.42 -l 0.15 -d idle -g fire -s vss -b vss -why {minimum, drives the output nor}

load CW1 -value 1f -p trip -m vss
load CW2 -value 5f -p fire -m vss
load CW3 -value 1f -p series -m vss
load CW4 -value 1f -p held -m vss
load CW5 -value 1f -p set -m vss
