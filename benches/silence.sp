silence of aucspikecell, 2 us at 1 uA in the fast range and then the input stopped, with the leak on vmem at mid-swing

.include spice/aucspikecell.spice
.include benches/fixture.spice

.param t_en=0.1u t_stop=2.1u t_end=62.1u edge=1n
.csparam t_en={t_en} t_stop={t_stop} t_end={t_end}

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference pwl(0 1u {t_stop} 1u {t_stop+edge} 0)
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vrange range_source 0 0
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

* the leak as the membrane sees it, from a second header, reference and core awake with vmem held at 0.4 V, half the lowest trip level
xheader_leak vdd 0 en fire_leak ready_leak vddv_leak awake_leak hold_leak header
xbias_leak vdd vddv_leak 0 awake_leak vbpc_leak vleak_leak ready_leak bias
vrange_leak range_leak 0 0
vmid vmem_leak 0 0.4
xcore_leak vdd vddv_leak 0 vmem_leak vleak_leak range_leak hold_leak fire_leak spike_leak core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xdut.vmem) i(vmid)

echo window input $&t_en $&t_stop
echo window silence $&t_stop $&t_end
tran 2n $&t_end 0 2n
wrdata silence.data v(vdd) v(spike) v(xdut.vmem) i(vmid)
.endc
.end
