loop of the cell body broken at its reset, membrane at its ceiling, against the rising threshold

.include spice/core.spice
.include benches/fixture.spice

.param t_en=0.1u edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
* asleep at the operating point, so every latch starts from its sleep state
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
xen en_source en 0 pindrive
vheld held 0 0

xheader vdd 0 en held ready vddv awake hold header
xbias vdd vddv 0 awake vbpc vleak ready bias

* the reset and clear inputs of each cell body are held low, so the membrane climbs to its ceiling
iref_low bench reference_low 0.1u
xsynapse_low isyn_low 0 reference_low synapse
xsynmirror_low vdd vddv isyn_low vbpc vmem_low synmirror
xcellbody_low vddv 0 vmem_low vout_low vleak held held hold cellbody
xmembrane_low vmem_low 0 membrane
xbank_low vdd vddv 0 vmem_low held held hold bank
xschmitt_low vdd vddv 0 vout_low hold fire_low clear_low spike_low schmitt

iref_high bench reference_high 2u
xsynapse_high isyn_high 0 reference_high synapse
xsynmirror_high vdd vddv isyn_high vbpc vmem_high synmirror
xcellbody_high vddv 0 vmem_high vout_high vleak held held hold cellbody
xmembrane_high vmem_high 0 membrane
xbank_high vdd vddv 0 vmem_high held held hold bank
xschmitt_high vdd vddv 0 vout_high hold fire_high clear_high spike_high schmitt

* the core on a slow membrane ramp gives the rising threshold as seen at vout
vramp ramp_source 0 pwl(0 0 6u 1.5)
rramp ramp_source vmem_probe 10k
xcore vdd vddv 0 vmem_probe vleak held hold fire_probe spike_probe core

.control
set num_threads=1
save v(vdd) v(vout_low) v(vout_high) v(xcore.vout) v(fire_probe)
tran 1n 6u
let half = 0.5 * v(vdd)[0]
meas tran ceiling_low find v(vout_low) at=6u
meas tran ceiling_high find v(vout_high) at=6u
meas tran rising find v(xcore.vout) when v(fire_probe)=$&half rise=1 td=1u
let lowest = ceiling_low
if ceiling_high < lowest
  let lowest = ceiling_high
end
let trip_margin_mv = (lowest - rising) * 1e3
echo trip_margin_mv = $&trip_margin_mv
.endc
.end
