ranges of aucspikecell, fast then slow at 1 uA, then 2 and 0.1 uA in both ranges

.include spice/aucspikecell.spice
.include benches/fixture.spice

* the control section sets the phase times
.param t_en=0.1u t_change=1.5u t_two=13u t_tenth=19u t_back=79u t_last=84u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 1u {t_two} 1u {t_two+edge} 2u {t_tenth} 2u {t_tenth+edge} 0.1u {t_last} 0.1u {t_last+edge} 2u)
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 pwl(0 0 {t_change} 0 {t_change+edge} {vdd} {t_back} {vdd} {t_back+edge} 0)
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xdut.vmem) v(xdut.fire)

* place the range change 1 ns after the fifth spike edge
tran 1n 2u 0 1n
let half = 0.5 * v(vdd)[0]
meas tran fifth when v(spike)=$&half rise=5
let t_en = 0.1u
let t_change = fifth + 1n
let t_two = t_change + 14u
let t_tenth = t_two + 6u
let t_back = t_tenth + 80u
let t_last = t_back + 5u
let t_stop = t_last + 1u
alterparam t_change = $&t_change
alterparam t_two = $&t_two
alterparam t_tenth = $&t_tenth
alterparam t_back = $&t_back
alterparam t_last = $&t_last
reset

echo window fast_1u $&t_en $&t_change
echo window slow_1u $&t_change $&t_two
echo window slow_2u $&t_two $&t_tenth
echo window slow_0.1u $&t_tenth $&t_back
echo window fast_0.1u $&t_back $&t_last
echo window fast_2u $&t_last $&t_stop

tran 1n $&t_stop 0 1n
wrdata ranges.data v(vdd) v(spike) v(xdut.vmem) v(xdut.fire)
.endc
.end
