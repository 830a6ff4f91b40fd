sleep current of aucspikecell with the synapse driver on

.include spice/aucspikecell.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 0
xen en_source en 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
save i(vdd)

* from a transient, since a failed operating point would pass silently
tran 1n 2u
meas tran idle avg i(vdd) from=1u to=2u
let supply_na = -idle * 1e9
echo supply_na = $&supply_na
.endc
.end
