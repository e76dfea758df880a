# Drawn core: simulation time of the extracted netlist

Magic extracts each finger of a drawn transistor as a device of its own, so the core's 50 transistors of the schematic became 381 MOSFET instances (the core tail alone is 100). The core bench took 14.3 s on that netlist against 3.3 s on the schematic, and every bench that holds the core would have slowed by a similar share of its oscillator's time.

`layout/merge_fingers.py` merges the fingers that share gate, body, model, length and source-drain pair back into one multi-finger device, summing width and the junction areas and perimeters that Magic assigned, turned to the schematic's drain. Every wiring capacitor of the extraction is kept. signoff simulates this netlist as the core's own extraction (`extracted` in the configurations), after checking that it matches the schematic and holds at least half of the wiring capacitance that Magic finds (it holds all of it). The core bench then took 6.2 s and read 4.2949 GHz, against 4.2940 GHz on Magic's netlist as extracted, a difference of 0.02%.
