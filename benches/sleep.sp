sleep current of aucspikecell after a burst of spikes in the slow range

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.1u t_sleep=6u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_sleep} {vdd} {t_sleep+edge} 0)
xen en_source en 0 pindrive
vrange range_source 0 {vdd}
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
save i(vdd) v(vdd) v(spike)

* from a transient, since a failed operating point would pass silently
tran 1n 9u
let half = 0.5 * v(vdd)[0]

* a failed measure keeps the value set before it, which fails the row
let second_spike = 1
meas tran second_spike when v(spike)=$&half rise=2
let supply_na = 1e9
if second_spike < 6u
  meas tran idle avg i(vdd) from=8u to=9u
  let supply_na = -idle * 1e9
end
let second_spike_us = second_spike * 1e6
echo second_spike_us = $&second_spike_us
echo supply_na = $&supply_na
.endc
.end
