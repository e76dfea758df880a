# Drawn core: simulation time of the extracted netlist

Magic extracts each finger of a drawn transistor as a device of its own, so the core's 50 transistors of the schematic became 381 MOSFET instances (the core tail alone is 100). Run through signoff, the core bench took 14.3 s on that netlist against 3.3 s on the schematic (wall time, on the first drawing), and every bench that holds the core would have slowed by a similar share of its oscillator's time.

`layout/merge_fingers.py` merges the fingers that share gate, body, model, length and source-drain pair back into one multi-finger device, summing width and the junction areas and perimeters that Magic assigned, turned to the schematic's drain. Every wiring capacitor of the extraction is kept. signoff simulates this netlist as the core's own extraction (`extracted` in the configurations), after checking that it matches the schematic and holds at least half of the wiring capacitance that Magic finds (it holds all of it). On the core bench at tt, ngspice then took 1.3 s of CPU against 11.1 s on Magic's netlist as extracted, and read 4.6090 GHz against 4.6071 GHz, a difference of 0.04% (drawn core with the 6.5 um fixed capacitor). A first comparison on the earlier drawing read 4.2949 against 4.2940 GHz.
