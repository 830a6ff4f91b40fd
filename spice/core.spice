* core of aucspikecell, the drawn unit

.subckt core vdd vddv vss vmem vleak range hold fire spike
xcellbody vddv vss vmem vout vleak fire clear hold cellbody
xmembrane vmem vss membrane
xbank vdd vddv vss vmem range fire hold bank
xschmitt vdd vddv vss vout hold fire clear spike schmitt
.ends core
