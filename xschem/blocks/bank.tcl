port inout vddv
port inout vss
port inout vmem
port in range
port in fire

device pfet_01v8 M_FIRE_P -w 0.42 -l 0.15 -d fire_bar -g fire -s vddv -b vddv -why {minimum inverter}
device nfet_01v8 M_FIRE_N -w 0.42 -l 0.15 -d fire_bar -g fire -s vss -b vss -why {minimum, fire inverter for the latch clocks}
device pfet_01v8 M_PASS_P1 -w 0.42 -l 0.15 -d pass_pullup -g range -s vddv -b vddv -why {passes range while fire low}
device pfet_01v8 M_PASS_P2 -w 0.42 -l 0.15 -d store -g fire -s pass_pullup -b vddv -why {minimum, input gated while fire is high}
device nfet_01v8 M_PASS_N2 -w 0.42 -l 0.15 -d store -g fire_bar -s pass_pulldown -b vss -why {minimum, input gated while fire is high}
device nfet_01v8 M_PASS_N1 -w 0.42 -l 0.15 -d pass_pulldown -g range -s vss -b vss -why {minimum, range input gate only}
device pfet_01v8 M_HOLD_P1 -w 0.42 -l 0.15 -d hold_pullup -g slow -s vddv -b vddv -why {holds while fire high}
device pfet_01v8 M_HOLD_P2 -w 0.42 -l 0.15 -d store -g fire_bar -s hold_pullup -b vddv -why {minimum, keeper on while fire is high}
device nfet_01v8 M_HOLD_N2 -w 0.42 -l 0.15 -d store -g fire -s hold_pulldown -b vss -why {minimum, keeper on while fire is high}
device nfet_01v8 M_HOLD_N1 -w 0.42 -l 0.15 -d hold_pulldown -g slow -s vss -b vss -why {minimum, keeper feedback}
device pfet_01v8 M_SLOW_P -w 1 -l 0.15 -d slow -g store -s vddv -b vddv -why {drives switch gates within 0.5 ns}
device nfet_01v8 M_SLOW_N -w 0.5 -l 0.15 -d slow -g store -s vss -b vss -why {drives the switch gates and the keeper}
device pfet_01v8 M_FAST_P -w 1 -l 0.15 -d fast -g slow -s vddv -b vddv -why {twice the nmos, drives the switch gates}
device nfet_01v8 M_FAST_N -w 0.5 -l 0.15 -d fast -g slow -s vss -b vss -why {drives the switch gates and the plate reset}
device nfet_01v8_lvt M_SWITCH_N -w 8 -l 0.25 -nf 2 -d vmem -g slow -s plate -b vss -why {lvt, longer l cuts off leakage}
device pfet_01v8_lvt M_SWITCH_P -w 16 -l 0.35 -nf 2 -d vmem -g fast -s plate -b vddv -why {lvt, conducts vmem near trip at ss}
device nfet_01v8 M_RESET -w 1 -l 0.5 -d plate -g fast -s vss -b vss -why {long channel, low leakage in slow range}
device nfet_01v8 M_FLUSH -w 2 -l 0.15 -d plate -g fire -s vss -b vss -why {empties the bank during each pulse, so the} -why {slow range starts from 0 V like the fast one}

capacitor cap_mim_m3_1 C_LOWER[6:0] -w 7.1 -l 7.1 -c0 plate -c1 vss -why {membrane unit, 105 ff each}
capacitor cap_mim_m3_2 C_UPPER[5:0] -w 7.1 -l 7.1 -c0 vss -c1 plate -why {stacked, metal4 bottom plate is plate}

load C_PLATE -value 5f -p plate -m vss
load C_FIRE_BAR -value 1f -p fire_bar -m vss
load C_STORE -value 1f -p store -m vss
load C_SLOW -value 3f -p slow -m vss
load C_FAST -value 3f -p fast -m vss
