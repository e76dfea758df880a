# PFD operating point in the whole deck at ff_cold

With the reset path and output drivers resized for the shorter overlap, the loop bench's first trial runs at ff_cold (whole deck, pump off) did not finish. The operating point failed gmin and source stepping, and the transient operating point that ngspice falls back to ran for more than 13 CPU minutes on a 12 ns run. The same deck with the previous PFD found its operating point after source stepping and ran in 7 s. The pfd and spur benches, which hold the PFD on its own or with the pump and filter, find their operating points at every corner.

The PFD's two flip-flops and the reset NAND have several equilibria with both clocks low, and Newton's method starts from all nodes at zero. A node set of the idle state on the two Q nodes (`.nodeset v(xpll.xpfd.rq)=0 v(xpll.xpfd.vq)=0`) made the same ff_cold trial find its operating point in 2.7 s. The decks that hold the whole loop need that node set, as they already preset the filter and the varactor's gates.

With the bias and varactor as they stood before their reference and precharge ports were added, the whole-loop bench with this PFD locked at every corner, with the phase error over cycles 90 to 99 at 4.1 ps (tt), 2.9 ps (ss_hot) and 9.2 ps (ff_cold), against 2.0, 13.7 and 24.3 ps with the previous PFD. At ff_cold that run used the node set above, and the bench's lock-voltage search needed seven trials, one more than the bench allows, because its trials moved by about 0.1 MHz from the previous PFD's.
