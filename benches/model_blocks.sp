model table of aucspikecell, block runs of the reference, the synaptic mirror and the core

.include benches/fixture.spice

.param iin=1u slow=0 t_en=0.1u t_release=0.6u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8

* reference start-up behind the header, for the wake delay
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
xwakeheader vdd 0 en 0 wake_ready wake_vddv wake_awake wake_hold header
xwakebias vdd wake_vddv 0 wake_awake wake_vbpc wake_ready bias

* period against current, core on the bench supply
iref bench reference {iin}
xsynapse isyn 0 reference synapse
vawake awake_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xawake awake_source awake 0 pindrive
vhold hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
xhold hold_source hold 0 pindrive
vrange range_source 0 {slow*vdd}
xrange range_source range 0 pindrive

xbias vdd vdd 0 awake vbpc ready bias
xsynmirror vdd isyn vbpc vmem synmirror
xcore vdd vdd 0 vmem range hold fire spike core
xload spike vdd 0 spikeload

* edge counter that ends each run at the second spike
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd})
.model flop d_dff(clk_delay=1p)
.model high d_pullup
acount [spike] [spike_d] to_digital
aone one_d high
afirst one_d spike_d null null first_d null flop
asecond first_d spike_d null null second_d null flop
areport [second_d] [second] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xwakebias.sense)

* the reference settles well before the hold release
let t_en = 0.1u
let t_release = 0.6u
echo window wake $&t_en $&t_release

tran 1n $&t_release 0 1n
wrdata wake.data v(vdd) v(xwakebias.sense)

* each run stops at its second spike, under a limit that holds the slow range at the slow corner
* the first cycle after the release is a whole one, because the reference has settled
foreach current 0.1u 0.2u 0.5u 1u 2u
  alterparam slow = 0
  alterparam iin = $current
  reset
  let t_stop = t_release + 2.2 * 2.45u * 1u / $current
  echo window fast_$current $&t_release $&t_stop
  stop when v(second) > 1
  tran 1n $&t_stop 0 1n
  delete all
  wrdata fast_$current v(vdd) v(spike)
end

foreach current 0.1u 0.2u 0.5u 1u 2u
  alterparam slow = 1
  alterparam iin = $current
  reset
  let t_stop = t_release + 2.2 * 2.45u * 1u / $current
  echo window slow_$current $&t_release $&t_stop
  stop when v(second) > 1
  tran 1n $&t_stop 0 1n
  delete all
  wrdata slow_$current v(vdd) v(spike)
end
.endc
.end
