enable sweep of the header, en edges across the edges of fire

.include ../build/netlist/header.spice
.include ../build/netlist/bias.spice
.include fixture.spice
.lib ../build/enable_sweep/combined/sky130.lib.spice tt

.param supply=1.8 edge=100p t_wake=5n t_rise=30n t_fall=40n
.param t_down=1 t_up=1

vdd vdd 0 {supply}

* en from a pin driver, woken at t_wake, then one falling and one rising edge
ven en_source 0 pwl(0 0 {t_wake} 0 {t_wake+edge} {supply} {t_down} {supply} {t_down+edge} 0 {t_up} 0 {t_up+edge} {supply})
xen en_source en 0 pindrive

* fire from the Schmitt trigger's buffer on vddv, one pulse
vpulse pulse_bar 0 pwl(0 {supply} {t_rise} {supply} {t_rise+edge} 0 {t_fall} 0 {t_fall+edge} {supply})
xfirep fire pulse_bar vddv vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfiren fire pulse_bar 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

xheader vdd 0 en fire ready vddv awake hold header
xbias vdd vddv 0 awake vbpc vleak ready bias
xleakload vdd vleak 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the core's gates on fire and hold, and their wiring
xfirecoren 0 fire 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
xfirecorelong 0 fire 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirecorep vddv fire vddv vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
cfire fire 0 28f
xholdcoren 0 hold 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
xholdcorep vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xholdcorevddv vddv hold vddv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* the gated rail's capacitance and the core's idle current
cgated vddv 0 300f
xcoredraw vddv vddv 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
option method=gear
let half = 0.9
let low = 0.18
let high = 1.62

* sweep 1, en falling across fire's fall, 2, en rising across fire's fall, 3, en falling across fire's rise
foreach sweep 1 2 3
  let step = -20
  while step <= 20
    let offset = step * 20p
    if $sweep = 1
      let down = 40.12n + offset
      let up = 1
    end
    if $sweep = 2
      let down = 33n
      let up = 40.12n + offset
    end
    if $sweep = 3
      let down = 30.16n + offset
      let up = 1
    end
    alterparam t_down = $&down
    alterparam t_up = $&up
    reset
    tran 2p 70n 0 10p
    let gate = v(xheader.sleep)
    let gate_between = (gate gt low) * (gate lt high)
    let awake_between = (v(awake) gt low) * (v(awake) lt high)
    if $sweep = 3
      meas tran fire_edge when v(fire)=half rise=1
    else
      meas tran fire_edge when v(fire)=half fall=1
    end
    if $sweep = 2
      meas tran en_edge when v(en)=half rise=2
    else
      meas tran en_edge when v(en)=half fall=1
    end
    meas tran gate_transit integ gate_between from=25n to=70n
    meas tran awake_transit integ awake_between from=25n to=70n
    meas tran gate_peak max gate from=25n to=70n
    meas tran awake_dip min v(awake) from=25n to=70n
    meas tran gate_end find gate at=69.9n
    meas tran awake_end find v(awake) at=69.9n
    let lead_ps = (en_edge - fire_edge) * 1e12
    let gate_ps = gate_transit * 1e12
    let awake_ps = awake_transit * 1e12
    echo "sweep $sweep offset_ps $&lead_ps gate_end $&gate_end awake_end $&awake_end gate_transit_ps $&gate_ps awake_transit_ps $&awake_ps gate_peak $&gate_peak awake_dip $&awake_dip"
    destroy all
    let step = step + 1
  end
end
.endc
.end
