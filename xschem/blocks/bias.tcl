port inout vdd
port inout vddv
port inout vss
port in awake
port out vbpc
port out ready

device nfet_01v8 Mdiode -w 4 -l 2 -d nbias -g nbias -s vss -b vss -why {weak inversion at 0.5 ua}
device nfet_01v8 Mdegenerate -w 16 -l 2 -nf 4 -d pbias -g nbias -s sense -b vss -why {four units, loop gain near 0.4}
resistor res_high_po_0p35 Rreference -l 110 -p sense -m vss -b vss -why {about 110 kohm, 55 mv at 0.5 ua}
device pfet_01v8_lvt Mmirror -w 4 -l 2 -d nbias -g pbias -s vddv -b vddv -why {lvt, runs from 0.9 v}
device pfet_01v8_lvt Mload -w 4 -l 2 -d pbias -g pbias -s vddv -b vddv -why {matches mmirror}
device nfet_01v8 Mcopy -w 4 -l 2 -d vbpc -g nbias -s vss -b vss -why {copy of mdiode, 0.5 ua}
device pfet_01v8 Mcascode -w 0.42 -l 8 -d vbpc -g vbpc -s vddv -b vddv -why {weak diode, mirror vsg plus 0.2 v}
device nfet_01v8 Mkick -w 0.42 -l 1 -d pbias -g kick -s vss -b vss -why {pulls pbias down while kick is high}
device pfet_01v8_lvt Mtimer -w 0.42 -l 2 -d timer -g pbias -s vddv -b vddv -why {charges the timer from the reference}
capacitor cap_mim_m3_1 Ctimer -w 5 -l 5 -c0 timer -c1 vss -why {kick lasts 15 to 30 ns}
device nfet_01v8 Mreset -w 0.42 -l 0.15 -d timer -g sleep -s vss -b vss -why {empties the timer within 10 ns}
device pfet_01v8_hvt Msleepp -w 0.42 -l 0.5 -d sleep -g awake -s vdd -b vdd -why {always on, long for leakage}
device nfet_01v8 Msleepn -w 0.42 -l 0.5 -d sleep -g awake -s vss -b vss -why {always on, long for leakage}
device pfet_01v8 Mkickp -w 0.84 -l 0.15 -d kick -g timer -s vddv -b vddv -why {kick follows vddv at power-up}
device nfet_01v8 Mkickn -w 0.42 -l 1 -d kick -g timer -s vss -b vss -why {long, limits crowbar current}
device pfet_01v8 Mreadyp -w 0.42 -l 1 -d ready -g kick -s vddv -b vddv -why {slow, no ready glitch at power-up}
device nfet_01v8 Mreadyn -w 0.84 -l 0.15 -d ready -g kick -s vss -b vss -why {holds ready low at power-up}
load C1 -value 2f -p nbias -m vss
load C2 -value 2f -p pbias -m vss
load C3 -value 3f -p vbpc -m vss
load C4 -value 1f -p timer -m vss
load C5 -value 1f -p kick -m vss
load C6 -value 2f -p ready -m vss
load C7 -value 1f -p sleep -m vss
