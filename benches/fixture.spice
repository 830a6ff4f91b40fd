* bench fixtures of aucspikecell

* synapse driver, a kit nfet sink mirrored from an ideal reference
.subckt synapse isyn vss reference
xdiode reference reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink isyn reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire isyn vss 50f
.ends synapse

* synapse driver that delivers its reference at the pin's voltage, a low-voltage cascode mirror of kit nfets
* the cascode gates sit 0.25 V above the mirror's gate, so both mirror devices see one drain voltage near 0.2 V
* and the sink holds its reference within 0.1 percent from 0.4 to 1.2 V at the pin, 0.1 to 2 uA, at the three corners
.subckt cascodesynapse isyn vss reference
xdiode lower_reference reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_reference reference cascode lower_reference vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink lower reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode isyn cascode lower vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bcascode cascode vss v = v(reference) + 0.25
cwire isyn vss 50f
.ends cascodesynapse

* spike load, one kit flip-flop clock pin and its wire
.subckt spikeload spike vdd vss
xflop spike vss vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
cwire spike vss 20f
.ends spikeload

* logic pin driven through a source impedance
.subckt pindrive source pin vss
rsource source pin 1k
cwire pin vss 5f
.ends pindrive

* membrane source for the core alone, a kit pmos mirrored from an ideal reference
.subckt source output reference vdd
xdiode reference reference vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsource output reference vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends source

* leak bias for the core alone, the reference's nmos diode at its branch current
.subckt leakbias vleak vss
ireference vss vleak 0.15u
xdiode vleak vleak vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=3 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends leakbias

* logic pin driven by a kit buffer on the macro's supply, with the sharp edge of tile logic
.subckt logicdrive source pin vdd vss
xbuffer source vss vss vdd vdd pin sky130_fd_sc_hd__buf_2
cwire pin vss 5f
.ends logicdrive
