tracking of aucspikecell, 0.1 and 2 uA in both ranges

.include spice/aucspikecell.spice
.include benches/fixture.spice

* the control section sets the phase times
.param t_en=0.1u t_low=1.1u t_slow=6.1u t_high=51.1u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 2u {t_low} 2u {t_low+edge} 0.1u {t_high} 0.1u {t_high+edge} 2u)
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 pwl(0 0 {t_slow} 0 {t_slow+edge} {vdd})
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xdut.vmem) v(isyn)

let t_en = 0.1u
let t_low = t_en + 1u
let t_slow = t_low + 5u
let t_high = t_slow + 80u
let t_stop = t_high + 4u
alterparam t_en = $&t_en
alterparam t_low = $&t_low
alterparam t_slow = $&t_slow
alterparam t_high = $&t_high
reset

echo window fast_2u $&t_en $&t_low
echo window fast_0.1u $&t_low $&t_slow
echo window slow_0.1u $&t_slow $&t_high
echo window slow_2u $&t_high $&t_stop

tran 1n $&t_stop 0 1n
wrdata tracking.data v(vdd) v(spike) v(xdut.vmem) v(isyn)
.endc
.end
