# Tail noise reaches the varactor through the common mode

The noise budget at tt gave a free-running oscillator of -85.0 dBc/Hz at 1 MHz, against the stretch row's -110 dBc/Hz, and 1.70 ps of the 1.73 ps of random jitter, against the specification's 1.5 ps. Almost all of it is the bias block's noise, which the replicas mirror a hundredfold into the core's tail and tenfold into each Gm cell's tail. The current noise into ct is 7.0e-18 A²/Hz at 1 MHz with the bias block and three cells on, and 4.8e-20 A²/Hz with ideal sinks feeding the replicas.

The path is the tank's common mode. More tail current raises ct and both outputs, the AC-coupled varactor gates follow within a cycle, and the gate-to-well voltage changes as if vtune had moved. The kicks into ct give a mean sensitivity of -1.9e11 rad/C at vtune 0.963 V. In an earlier state of the netlists, at vtune 0.935 V, the kicks gave -1.3e11 rad/C, and a 20 µA step into ct in a separate pair of runs moved the frequency by -350 kHz (-1.1e11 rad/C), which confirms the path. 20 µA into each output moved it by -700 kHz.

The vco_core netlist was left as it is. Two trials added a filter to the core's noise decks only, at the lock point of the budget run (band 4, Gm code 7, vtune 0.963 V), with the same netlists:

| Trial | Free-running L(1 MHz) | Random jitter |
|---|---|---|
| As drawn | -85.0 dBc/Hz | 1.73 ps |
| 200 kOhm (res_high_po) and 7.9 pF (MIM to vcore) on the core tail's gate, about 100 kHz | -93.7 dBc/Hz | 0.70 ps |
| The same filter also on the Gm cells' tail gate (cell_bias) | -107.7 dBc/Hz | 0.31 ps |

The cells' gate is static, so its filter costs only area. The core tail's gate is driven by the amplitude amplifier (core_bias), and a 100 kHz pole there sits inside a loop with a unity-gain frequency near 1 MHz, so that filter needs the amplitude loop rechecked, or a quieter fixed_bias instead. The budget holds the amplifier at its hand-over state, as the loop bench does. With the amplitude loop running, its gain would also suppress the tail's noise below about 1 MHz, which this estimate does not count.

The fix was made in the bias block: the gate of the core and cell sinks is filtered at 160 kHz (300 kΩ of res_high_po and 3.3 pF of MIM), which takes out the beta multiplier's noise before it is mirrored, needs no change in vco_core and does not slow the core's start, because core_enable switches the sinks' cascodes and not their filtered gate. The model bench at tt in the `.ci/run` of commit a07b064 then gave 0.66 ps of random jitter, 0.57 ps of it still from the tail mirrors, and -94.1 dBc/Hz at 1 MHz. The rest is the sinks' own device noise, which the filter does not reach; a filter between the replicas and the tails' gates inside vco_core would, at the cost of the core's start time.
