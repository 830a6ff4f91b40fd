first wake of aucspikecell after power-up, vdd ramped with en low and raised 2 us later, fast range, 1 uA

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_ramp=50n t_en=2.05u t_early=2.06u t_end=2.6u edge=1n
.csparam t_ramp={t_ramp} t_en={t_en} t_early={t_early} t_end={t_end}

* the sink stays on through the sleep, as it does in a tile
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en vdd 0 logicdrive
vrange range_source 0 0
xrange range_source range vdd 0 logicdrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xdut.vmem)

echo window early $&t_ramp $&t_early
echo window wake $&t_en $&t_end
tran 1n $&t_end 0 1n
wrdata powerup.data v(vdd) v(spike) v(xdut.vmem)
.endc
.end
