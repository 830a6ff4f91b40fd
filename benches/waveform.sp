wake waveform of aucspikecell from sleep, fast range, 1 uA, for the datasheet

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.1u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
save v(en) v(xdut.vddv) v(xdut.vmem) v(spike) v(vdd)

tran 1n 1.1u 0 1n

* first spike after the start of the enable edge
let half = 0.5 * v(vdd)[0]
let t_en = 0.1u
meas tran t_spike when v(spike)=$&half rise=1
let first_spike_us = (t_spike - t_en) * 1e6
print first_spike_us

* table for the plot
* link overlay.data to signals.data before the gnuplot command, because ngspice 45 removes
* overlay.data once png/quit has drawn overlay.png, and any other gnuplot_terminal starts
* gnuplot in the background with a window. ngspice rewrites the file in place, so the link keeps it.
set gnuplot_terminal=png/quit
shell rm -f overlay.data signals.data
shell touch overlay.data
shell ln overlay.data signals.data
gnuplot overlay v(en) v(xdut.vddv) v(xdut.vmem) v(spike)
.endc
.end
