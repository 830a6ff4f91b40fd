# Ready glitch at wake

On wake every node of the bias starts at 0 V while vddv rises in about 1 ns. The inverter that makes `ready` from `kick` saw its input still at 0 V and drove `ready` to vddv for about 1 ns, which would have pulsed `hold` low. The inverter that makes `kick` now has a strong pull-up, so `kick` follows vddv, and the `ready` inverter has a weak long pull-up and a strong pull-down. The remaining excursion of `ready` at wake is at most 0.11 V over the three corners and the crossing corners.

The figures in this note come from block-level decks run during the design, which are not kept in the project.
