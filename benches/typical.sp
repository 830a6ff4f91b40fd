typical run of aucspikecell from sleep, one range and one input current

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param range=0 iin=1u t_en=0.1u edge=1n
.csparam slow={range} current={iin}

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference {iin}
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 {range*vdd}
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) i(vdd) v(xdut.vmem)

* about six periods from the charge balance, with 0.15 pF or 1.5 pF swung by 1 V, and 3 us with no input
let t_en = 0.1u
if current > 0
  let charge = 0.15p + slow * 1.35p
  let t_stop = t_en + 1u + 6 * charge / current
  echo window wake $&t_en $&t_stop
else
  let t_stop = t_en + 3u
  echo window zero $&t_en $&t_stop
end

tran 1n $&t_stop 0 1n
wrdata typical.data v(vdd) v(spike) i(vdd) v(xdut.vmem)
.endc
.end
