* aucspikecell macro

.subckt aucspikecell vdd vss en range isyn spike
xheader vdd vss en fire ready vddv awake hold header
xbias vdd vddv vss awake vbpc vleak ready bias
xsynmirror vdd vddv isyn vbpc vmem synmirror
xcore vdd vddv vss vmem vleak range hold fire spike core
.ends aucspikecell
