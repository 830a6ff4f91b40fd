rewake of aucspikecell after sleeps of 10 ns to 100 us, fast range, 1 uA

.include spice/aucspikecell.spice
.include benches/fixture.spice

* the control section sets the enable times
.param on_0=0.1u off_1=2.6u on_1=2.61u off_2=5.11u on_2=5.21u off_3=7.71u on_3=8.71u
+ off_4=11.21u on_4=21.21u off_5=23.71u on_5=123.71u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {on_0} 0 {on_0+edge} {vdd}
+ {off_1} {vdd} {off_1+edge} 0 {on_1} 0 {on_1+edge} {vdd}
+ {off_2} {vdd} {off_2+edge} 0 {on_2} 0 {on_2+edge} {vdd}
+ {off_3} {vdd} {off_3+edge} 0 {on_3} 0 {on_3+edge} {vdd}
+ {off_4} {vdd} {off_4+edge} 0 {on_4} 0 {on_4+edge} {vdd}
+ {off_5} {vdd} {off_5+edge} 0 {on_5} 0 {on_5+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike)

let awake = 2.5u
let on_0 = 0.1u
let off_1 = on_0 + awake
let on_1 = off_1 + 10n
let off_2 = on_1 + awake
let on_2 = off_2 + 100n
let off_3 = on_2 + awake
let on_3 = off_3 + 1u
let off_4 = on_3 + awake
let on_4 = off_4 + 10u
let off_5 = on_4 + awake
let on_5 = off_5 + 100u
let t_stop = on_5 + awake
alterparam on_0 = $&on_0
alterparam off_1 = $&off_1
alterparam on_1 = $&on_1
alterparam off_2 = $&off_2
alterparam on_2 = $&on_2
alterparam off_3 = $&off_3
alterparam on_3 = $&on_3
alterparam off_4 = $&off_4
alterparam on_4 = $&on_4
alterparam off_5 = $&off_5
alterparam on_5 = $&on_5
reset

echo window wake_10ns $&on_1 $&off_2
echo window wake_100ns $&on_2 $&off_3
echo window wake_1us $&on_3 $&off_4
echo window wake_10us $&on_4 $&off_5
echo window wake_100us $&on_5 $&t_stop

tran 1n $&t_stop 0 1n
wrdata rewake.data v(vdd) v(spike)
.endc
.end
