# Loop bench: the first trial's operating point at ff_cold

After the loop's decks took a gmin of 1e-15 S (which had cleared the first trial's operating point at tt on the drawn core), the loop bench stopped at ff_cold on its first trial, the Gm search's code 0: the operating point did not converge directly, the dynamic gmin steps drove the varactor's model out of range (`cosh` of -2133 in its gate charge), and true gmin stepping then found the point, but the bench treats every error line as a failed run (`signoff sim signoff/alktankclock.toml loop --corner ss_hot,ff_cold`, commit 9023cd9). With the default gmin the clean-clone run of 22d61c4 had passed at ff_cold and failed the same way at tt.

Cause: every later run held the varactor's gates by `.ic` at their preset level, but the first trial left them to a `.nodeset` at vmid + 0.3 V, since the gates' rest level was read from that trial itself, and the wells inside the kit's model had a `.nodeset` alone. A node that is only a guess can swing far in the operating point's first Newton steps, and the varactor's gate charge takes a cosh of its voltage.

Fix: the gates rest at vbias_var, because no DC current flows in their 0.5 MΩ resistors, so the bench takes their rest level from the bias block's own operating point and holds them there from the first trial on, and it holds the wells at vtune through every operating point, as the amplitude bench already does. The operating points of the whole deck still need gmin stepping at every corner (the bias block's alone does too), but none of the first trials at tt, ss_hot and ff_cold, with either gmin, went out of range after the change.
