# Synaptic mirror charge at wake

In sleep the synapse driver holds `isyn`, the gate of M_I and M_D, at 0 V. At wake M_I charges that gate back to its operating point while `hold` grounds vmem, and `hold` is released when the bias asserts `ready`, about 13 ns after `en`. With no input the gate approaches its final level only through M_I's own subthreshold current, so M_D keeps pouring a decaying current onto vmem after the release, and the charge it moves grows with the gate's capacitance.

With M_I and M_D at 48 by 1 um (about 0.8 pF of gate on `isyn`) the zero-input wake fired once at the typical and the fast corner (zero_input_spikes = 1, `signoff sim signoff/aucspikecell.toml wake --corner typical --schematic`). Shortening both to 24 by 0.5 um keeps W/L at 48 and quarters the gate, and the same runs then gave no spike at the typical, slow and fast corners, with the pin at 0.616 V at 2 uA at the slow corner in the tracking bench. The smaller area raises the mirror's mismatch, which the rate sigma of the mismatch run covers.
