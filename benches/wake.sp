wake of aucspikecell from sleep, fast range, with its self-test, then sleep entry and a zero-input wake

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.2u t_armed=2.6u t_empty=3.4u edge=1n
.csparam t_en={t_en} t_empty={t_empty} edge={edge}

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 1u {t_empty} 1u {t_empty+edge} 0)
xsynapse isyn 0 reference synapse

vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

* bridges with no delay of their own, thresholds at half the supply
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})

* enable sequence: wake, sleep 1 ns after the first spike edge past t_armed, wake again 1 us later
ven enabled_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
varmed armed_source 0 pwl(0 0 {t_armed} 0 {t_armed+edge} {vdd})
asequence [enabled_source armed_source spike] [enabled_d armed_d spike_d] to_digital
asleep armed_d spike_d null null sleep_d awake_d placement
.model placement d_dff(clk_delay={edge} set_delay=1p reset_delay=1p)
arewake sleep_d rewake_d rewake
.model rewake d_buffer(rise_delay=1u fall_delay=1u)
aresume [awake_d rewake_d] resume_d any
.model any d_or(rise_delay=1p fall_delay=1p)
aenable [enabled_d resume_d] en_d both
.model both d_and(rise_delay=1p fall_delay=1p)
adrive [en_d] [en_source] to_analog
xen en_source en 0 pindrive

* self-test in Icarus, on the bench clock, started by en
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} 49n 100n)
xclock clock_source clock 0 pindrive
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 100n 0 {100n+edge} {vdd})
xreset reset_source reset 0 pindrive
abridge [clock reset en] [clock_d reset_d start_d] to_digital

.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/selftest_wake.vvp"]
aselftest [clock_d reset_d start_d spike_d]
+ [count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d fault_d] selftest
areport [count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d fault_d]
+ [count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done fault] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) i(vdd) v(en_source) v(done) v(fault)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

* one run, because a co-simulation cannot be reset
tran 1n 7u 0 1n
wrdata wake.data v(vdd) v(spike) i(vdd) v(done) v(fault)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

let half = 0.5 * v(vdd)[0]
meas tran t_sleep when v(en_source)=$&half fall=1
meas tran t_rewake when v(en_source)=$&half rise=2
let t_zero = t_rewake + 2.5u
echo window wake $&t_en $&t_sleep

* the zero-input window stands only if the input was off before the rewake
if t_rewake > t_empty + edge
  echo window zero $&t_rewake $&t_zero
end
.endc
.end
