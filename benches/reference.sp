reference start-up and loop gain of bias with header

.param rload=180k

* enable edge with vdd up
vsupply vdd 0 {vdd}
ven enable_edge 0 pwl(0 0 1u 0 1.001u {vdd})
ren enable_edge en 1k
cen en 0 5f
rfire fire 0 10k
xheader vdd 0 en fire ready vddv awake hold header
xbias vdd vddv 0 awake vbpc vleak ready bias
xleak_load vdd vleak 0 0 sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rvddv vddv 0 {rload}
cvddv vddv 0 300f

* re-wake after 50 ns of sleep
vrewake rewake_edge 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0 4.05u 0 4.051u {vdd})
rrewake rewake_edge rewake_en 1k
crewake rewake_en 0 5f
rrewake_fire rewake_fire 0 10k
xheader_rewake vdd 0 rewake_en rewake_fire rewake_ready rewake_vddv rewake_awake rewake_hold header
xbias_rewake vdd rewake_vddv 0 rewake_awake rewake_vbpc rewake_vleak rewake_ready bias
xrewake_leak_load vdd rewake_vleak 0 0 sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rrewake_vddv rewake_vddv 0 {rload}
crewake_vddv rewake_vddv 0 300f

* slow supply ramp with en high
vramp ramp_vdd 0 pwl(0 0 1u 0 11u {vdd})
rramp ramp_vdd ramp_en 1k
cramp ramp_en 0 5f
rramp_fire ramp_fire 0 10k
xheader_ramp ramp_vdd 0 ramp_en ramp_fire ramp_ready ramp_vddv ramp_awake ramp_hold header
xbias_ramp ramp_vdd ramp_vddv 0 ramp_awake ramp_vbpc ramp_vleak ramp_ready bias
xramp_leak_load ramp_vdd ramp_vleak 0 0 sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rramp_vddv ramp_vddv 0 {rload}
cramp_vddv ramp_vddv 0 300f

* reference core of bias with the loop opened at the gate of Mmirror
* sizes repeat xschem/bias.sch, because the loop cannot be opened inside the cell
vopen open_vddv 0 {vdd}
xopen_diode open_nbias open_nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.096667 nrs=0.096667
xopen_degenerate open_pbias open_nbias open_sense 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024167 nrs=0.024167
xopen_resistor1 open_string1 open_sense 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor2 open_string2 open_string1 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor3 open_string3 open_string2 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor4 open_string4 open_string3 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor5 open_string5 open_string4 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor6 open_string6 open_string5 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor7 open_string7 open_string6 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor8 open_string8 open_string7 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor9 open_string9 open_string8 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_resistor10 0 open_string9 0 sky130_fd_pr__res_high_po_0p35 L=36
xopen_mirror open_nbias open_gate open_vddv open_vddv sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xopen_load open_pbias open_pbias open_vddv open_vddv sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
lopen open_pbias open_gate 1meg
copen open_gate open_drive 1
vdrive open_drive 0 dc 0 ac 1
.nodeset v(open_nbias)=0.55 v(open_pbias)={vdd-0.7}

.control
set num_threads=1
let start_us = 999
let loop_gain = 999

ac dec 10 1 1k
meas ac gain_open find vm(open_pbias) at=10
let loop_gain = gain_open

save vdd en rewake_en ramp_vdd ready rewake_ready ramp_ready open_sense xbias.sense xbias_rewake.sense xbias_ramp.sense
tran 1n 16u 0 4n

* edges
meas tran supply find v(vdd) at=0.5u
let half = supply/2
let upper = supply*0.9
meas tran edge_enable when v(en)=$&half rise=1
meas tran edge_rewake when v(rewake_en)=$&half rise=2
meas tran edge_ramp when v(ramp_vdd)=$&upper rise=1

* final currents over the last 1 us
meas tran final_enable avg v(xbias.sense) from=15u to=16u
meas tran final_rewake avg v(xbias_rewake.sense) from=15u to=16u
meas tran final_ramp avg v(xbias_ramp.sense) from=15u to=16u
meas tran final_open avg v(open_sense) from=15u to=16u
if final_open < 10m
  let loop_gain = 999
end

* last time outside the 10 percent band after each edge
let outside_enable = (abs(v(xbias.sense) - final_enable) gt 0.1*final_enable) * (time gt edge_enable)
let outside_rewake = (abs(v(xbias_rewake.sense) - final_rewake) gt 0.1*final_rewake) * (time gt edge_rewake)
let outside_ramp = (abs(v(xbias_ramp.sense) - final_ramp) gt 0.1*final_ramp) * (time gt edge_ramp)
let start_enable = vecmax(outside_enable*time) - edge_enable
let start_rewake = vecmax(outside_rewake*time) - edge_rewake
let start_ramp = vecmax(outside_ramp*time) - edge_ramp

* a reference that settles before vdd reaches 90 percent of its ramp counts as zero
if start_ramp < 0
  let start_ramp = 0
end
let start_us = start_enable
if start_rewake > start_us
  let start_us = start_rewake
end
if start_ramp > start_us
  let start_us = start_ramp
end
let start_us = start_us*1e6

* a reference away from the open core current, or a ready that stays low, has not started
let lowest = final_enable
if final_rewake < lowest
  let lowest = final_rewake
end
if final_ramp < lowest
  let lowest = final_ramp
end
let highest = final_enable
if final_rewake > highest
  let highest = final_rewake
end
if final_ramp > highest
  let highest = final_ramp
end
if lowest < 0.9*final_open
  let start_us = 999
end
if highest > 1.1*final_open
  let start_us = 999
end
meas tran ready_enable find v(ready) at=16u
meas tran ready_rewake find v(rewake_ready) at=16u
meas tran ready_ramp find v(ramp_ready) at=16u
if ready_enable < half
  let start_us = 999
end
if ready_rewake < half
  let start_us = 999
end
if ready_ramp < half
  let start_us = 999
end

echo "start_us = $&start_us"
echo "loop_gain = $&loop_gain"
.endc
.end
