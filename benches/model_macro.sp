model check of aucspikecell, whole macro from sleep at currents off the table

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param iin=1u slow=0 t_en=0.1u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference {iin}
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 {slow*vdd}
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike)

* three edges past the wake, from period bounds at the slow corner
let t_en = 0.1u
foreach current 0.3u 1.4u
  alterparam slow = 0
  alterparam iin = $current
  reset
  let t_stop = t_en + 0.5u + 3.3 * 0.25u * 1u / $current
  echo window fast_$current $&t_en $&t_stop
  tran 1n $&t_stop 0 1n
  wrdata fast_$current v(vdd) v(spike)
end

foreach current 0.3u 1.4u
  alterparam slow = 1
  alterparam iin = $current
  reset
  let t_stop = t_en + 0.5u + 3.3 * 2.45u * 1u / $current
  echo window slow_$current $&t_en $&t_stop
  tran 1n $&t_stop 0 1n
  wrdata slow_$current v(vdd) v(spike)
end
.endc
.end
