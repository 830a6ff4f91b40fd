model table of aucspikecell, block runs of the header, the reference, the synaptic mirror and the core

.include benches/fixture.spice

.param iin=1u slow=0 t_en=0.1u edge=1n
.csparam t_en={t_en}

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference {iin}
xsynapse sink 0 reference cascodesynapse
vpin isyn sink 0

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 {slow*vdd}
xrange range_source range 0 pindrive

* the blocks wired here as in the macro, so that a slip in the macro's own netlist stays out of the table
xheader vdd 0 en fire ready vddv awake hold header
xbias vdd vddv 0 awake vbpc vleak ready bias
xsynmirror vdd vddv isyn vbpc vmem synmirror
xcore vdd vddv 0 vmem vleak range hold fire spike core
xload spike vdd 0 spikeload

* the enable latch starts asleep, since with en low the DC point can also hold it awake
* with the pulse latch at its metastable level
.nodeset v(xheader.state)=0

* edge counter that ends each run at the third spike
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd})
.model flop d_dff(clk_delay=1p)
.model high d_pullup
acount [spike] [spike_d] to_digital
aone one_d high
afirst one_d spike_d null null first_d null flop
asecond first_d spike_d null null second_d null flop
athird second_d spike_d null null third_d null flop
areport [third_d] [third] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) i(vpin)

* each run stops at its third spike, under a limit that holds the slow range at the slow corner
foreach current 0.1u 0.2u 0.5u 1u 2u
  alterparam slow = 0
  alterparam iin = $current
  reset
  let t_stop = t_en + 0.5u + 3.3 * 2.45u * 1u / $current
  echo window fast_$current $&t_en $&t_stop
  stop when v(third) > 1
  tran 1n $&t_stop 0 1n
  delete all
  wrdata fast_$current v(vdd) v(spike) i(vpin)
end

foreach current 0.1u 0.2u 0.5u 1u 2u
  alterparam slow = 1
  alterparam iin = $current
  reset
  let t_stop = t_en + 0.5u + 3.3 * 2.45u * 1u / $current
  echo window slow_$current $&t_en $&t_stop
  stop when v(third) > 1
  tran 1n $&t_stop 0 1n
  delete all
  wrdata slow_$current v(vdd) v(spike) i(vpin)
end
.endc
.end
