* core of aucspikecell, the drawn unit

.subckt core vdd vddv vss vmem range hold fire spike
xcellbody vddv vss vmem vout fire hold cellbody
xmembrane vmem vss membrane
xbank vddv vss vmem range fire bank
xschmitt vdd vddv vss vout hold fire spike schmitt
.ends core
