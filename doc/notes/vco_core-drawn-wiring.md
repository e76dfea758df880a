# Drawn core: wiring capacitance on the tank

The first extraction of the drawn core (Magic, capacitance only) put 148 fF of wiring on outp and on outn and 165 fF on ct, against the schematic's estimates of 8 fF and 10 fF. On outp and outn the largest parts are the coupling between the two tank nets (35 fF), the capacitance to the substrate (41 fF) and the met5 spines over the bank's plates (27 fF to bank_p3 and bank_n3). Most of ct's is to vcore under the tail's wide drain straps (87 fF). The core bench's top band at tt fell from 4.63 GHz on the schematic to 4.29 GHz on the extracted core.

The fixed capacitor xpad was sized with this wiring in mind, so it was cut rather than the bank or the coil. It went from 10.7 to 8.0 um square first, which put the extracted top band back at 4.47 to 4.61 GHz over the corners. After the bank's switches were resized (see the note on the bank's MSB step), whose larger off capacitance lowered every band by about 1.5%, the vco bench found the band nearest 4.0 GHz at vmid to be band 0 at ff_cold. xpad was then cut to 6.5 um square (0.09 pF), so that 4.0 GHz falls inside the bank's range with bands to spare at every corner.
