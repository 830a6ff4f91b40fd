wake of aucspikecell from sleep, fast range, then sleep entry and a zero-input wake

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.2u t_sleep=2u t_empty='t_sleep+0.3u' t_rewake='t_sleep+1u' edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 1u {t_empty} 1u {t_empty+edge} 0)
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_sleep} {vdd} {t_sleep+edge} 0 {t_rewake} 0 {t_rewake+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) i(vdd)

* place the sleep entry 1 ns after the sixth spike edge
tran 1n 2.5u 0 1n
let half = 0.5 * v(vdd)[0]
meas tran sixth when v(spike)=$&half rise=6
let t_sleep = sixth + 1n
alterparam t_sleep = $&t_sleep
reset

let t_en = 0.2u
let t_rewake = t_sleep + 1u
let t_stop = t_rewake + 2.5u
echo window wake $&t_en $&t_sleep
echo window zero $&t_rewake $&t_stop

tran 1n $&t_stop 0 1n
wrdata wake.data v(vdd) v(spike) i(vdd)

* the self-test logic is not built, so its figure fails
echo selftest_pass = 0
.endc
.end
