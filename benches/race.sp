race of aucspikecell, en falling and then range rising across the rise of fire, fast range, 1 uA

.include spice/aucspikecell.spice
.include benches/fixture.spice

* the control section moves the edges, which sit beyond the end of the reference run
.param t_en=0.1u t_sleep=1 t_change=1 edge=1n

vdd vdd 0 {vdd}
vbench bench 0 1.8
iref bench reference 1u
xsynapse isyn 0 reference synapse

ven en_source 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_sleep} {vdd} {t_sleep+edge} 0)
xen en_source en 0 pindrive
vrange range_source 0 pwl(0 0 {t_change} 0 {t_change+edge} {vdd})
xrange range_source range 0 pindrive

xdut vdd 0 en range isyn spike aucspikecell
xload spike vdd 0 spikeload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike) v(xdut.fire)

* reference run, for the rises of fire and the width of a whole spike
tran 0.1n 1u 0 0.5n
wrdata race.data v(vdd) v(spike) v(xdut.fire)
let half = 0.5 * v(vdd)[0]
meas tran first when v(xdut.fire)=$&half rise=1
meas tran second when v(xdut.fire)=$&half rise=2
set first = $&first
set second = $&second
echo window reference 0 1e-06

* the loop's vectors live in the const plot, since each transient makes a plot of its own
setplot const
destroy all
let step = 0
let sweep = 0
while sweep < 2
  let step = 0
  while step < 41
    let offset = -3e-9 + step * 1e-10
    if sweep = 0
      let edge_at = $first + offset - 0.5e-9
      let t_stop = $first + 60e-9
      alterparam t_sleep = $&edge_at
      alterparam t_change = 1
      set kind = sleep
    else
      let edge_at = $second + offset - 0.5e-9
      let t_stop = $second + 60e-9
      alterparam t_sleep = 1
      alterparam t_change = $&edge_at
      set kind = range
    end
    set index = $&step
    set shift = $&offset
    reset
    tran 0.1n $&t_stop 0 0.1n
    wrdata race_{$kind}_{$index}.data v(vdd) v(spike) v(xdut.fire)
    echo step $kind $index $shift
    setplot const
    destroy all
    let step = step + 1
  end
  let sweep = sweep + 1
end
.endc
.end
