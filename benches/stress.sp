stress of aucspikecell, every node saved through wake, firing in both ranges, a range change and sleep entry

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.1u t_change=1.4u t_sleep=4.4u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 1u {t_change} 1u {t_change+edge} 2u)
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_sleep} {vdd} {t_sleep+edge} 0)
xen en_source en 0 pindrive
vrange range_source 0 pwl(0 0 {t_change} 0 {t_change+edge} {vdd})
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set filetype=binary
save all

* the steps stay short enough to catch a kick of a nanosecond
tran 0.1n 4.8u 0 0.25n
write stress.raw
.endc
.end
