# Synmirror cascode bias

The mirror devices are pfet_01v8, whose source-gate voltage at 0.1 to 2 uA is 1.0 to 1.2 V at the typical corner and up to 1.37 V at the slow corner. A cascode gate at vddv minus 0.75 V therefore leaves the input device M_I with too little source-drain voltage. At that bias the ratio error was 4.1 percent at the typical corner and 4.3 percent at the slow corner, and the output held 2 percent only up to vddv minus 1.0 V.

The cascode gate must sit at or below vddv minus 1.32 V at the slow corner (1.22 V typical, 1.14 V fast). There is no lower edge down to 0 V. The bias should give vbpc near vddv minus 1.5 V, one pfet_01v8 source-gate voltage plus about 0.3 V.

A first sizing of 4 by 2.5 um for M_I and M_D met the 9 um2 floor but gave a current sigma of 3.2 percent at 1 uA over 30 seeds, above the 2.5 percent budget. Longer devices of 3 by 5 um run at a lower transconductance per ampere and give 1.8 percent while still meeting the compliance target at 2 uA.

The figures in this note come from block-level decks run during the design, which are not kept in the project.
