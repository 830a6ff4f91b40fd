core of aucspikecell alone, fast range, 1 uA from a kit pmos source into vmem

.include benches/fixture.spice

.param t_release=0.1u edge=1n

vdd vdd 0 {vdd}
iref reference 0 1u
xsource vmem reference vdd source

vhold hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
xhold hold_source hold 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xleakbias vleak 0 leakbias
xdut vdd vdd 0 vmem vleak range hold fire spike core
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike)

echo window release 1e-7 1.6e-6
tran 1n 1.6u 0 1n
wrdata core.data v(vdd) v(spike)
.endc
.end
