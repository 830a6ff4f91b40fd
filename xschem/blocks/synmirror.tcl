port inout vddv
port inout isyn
port in vbpc
port inout vmem

device pfet_01v8 M_I -w 3 -l 5 -d input_midpoint -g isyn -s vddv -b vddv -why {long channel, 1.8 percent mismatch at 1 ua}
device pfet_01v8 M_IC -w 6 -l 1.5 -d isyn -g vbpc -s input_midpoint -b vddv -why {wide cascode for output compliance}
device pfet_01v8 M_D -w 3 -l 5 -d output_midpoint -g isyn -s vddv -b vddv -why {matches m_i, long channel}
device pfet_01v8 M_DC -w 6 -l 1.5 -d vmem -g vbpc -s output_midpoint -b vddv -why {matches m_ic}
load C_GATE -value 3f -p isyn -m vddv
load C_INPUT_MIDPOINT -value 2f -p input_midpoint -m vddv
load C_OUTPUT_MIDPOINT -value 2f -p output_midpoint -m vddv
