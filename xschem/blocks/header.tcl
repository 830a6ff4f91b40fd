port inout vdd
port inout vss
port in en
port in fire
port in ready
port inout vddv
port out awake
port out hold

device pfet_01v8_hvt Mswitch -w 24 -l 0.15 -nf 8 -d vddv -g sleep -s vdd -b vdd -why {drop under 5 mv at 20 ua}
device nfet_01v8 Mdischarge -w 0.42 -l 1 -d vddv -g sleep -s vss -b vss -why {empties 300 ff within 100 ns}
device pfet_01v8_hvt Mfirep -w 0.42 -l 0.5 -d fire_low -g fire -s vdd -b vdd -why {always on, long for leakage}
device nfet_01v8 Mfiren -w 0.42 -l 0.5 -d fire_low -g fire -s vss -b vss -why {always on, long for leakage}
device nfet_01v8 Mpassn -w 0.42 -l 0.15 -d en -g fire_low -s latch -b vss -why {minimum pass gate}
device pfet_01v8 Mpassp -w 0.42 -l 0.15 -d latch -g fire -s en -b vdd -why {minimum pass gate}
device nfet_01v8 Mkeepn -w 0.42 -l 0.15 -d awake -g fire -s latch -b vss -why {minimum keeper gate}
device pfet_01v8 Mkeepp -w 0.42 -l 0.15 -d latch -g fire_low -s awake -b vdd -why {minimum keeper gate}
device pfet_01v8_hvt Msleepp -w 0.84 -l 0.15 -d sleep -g latch -s vdd -b vdd -why {turns the switch off in 1 ns}
device nfet_01v8 Msleepn -w 0.84 -l 0.15 -d sleep -g latch -s vss -b vss -why {turns the switch on in 1 ns}
device pfet_01v8_hvt Mawakep -w 0.84 -l 0.15 -d awake -g sleep -s vdd -b vdd -why {drives bias, nand and keeper}
device nfet_01v8 Mawaken -w 0.42 -l 0.15 -d awake -g sleep -s vss -b vss -why {drives bias, nand and keeper}
device pfet_01v8_hvt Mholdpa -w 0.42 -l 0.5 -d hold -g awake -s vdd -b vdd -why {always on, long for leakage}
device pfet_01v8_hvt Mholdpb -w 0.42 -l 0.5 -d hold -g ready -s vdd -b vdd -why {always on, long for leakage}
device nfet_01v8 Mholdna -w 0.42 -l 0.5 -d hold -g awake -s stack -b vss -why {always on, long for leakage}
device nfet_01v8 Mholdnb -w 0.42 -l 0.5 -d stack -g ready -s vss -b vss -why {always on, long for leakage}
load C1 -value 5f -p vddv -m vss
load C2 -value 3f -p sleep -m vss
load C3 -value 3f -p awake -m vss
load C4 -value 3f -p hold -m vss
load C5 -value 1f -p latch -m vss
load C6 -value 1f -p fire_low -m vss
