* core of aucspikecell, the drawn unit

.subckt core vdd vddv vss vmem range hold fire spike
xcellbody vddv vss vmem vout fire clear hold cellbody
xmembrane vmem vss membrane
xbank vddv vss vmem range fire hold bank
xschmitt vdd vddv vss vout hold fire clear spike schmitt
.ends core
