* centre-tapped tank coil
.subckt coil outp outn ct vss
* half of the 1.5 nH differential inductance
l_half_p outp np 0.75n
* half of the series loss that gives Q = coil_q at 4 GHz
r_half_p np ct {3.14159265*4e9*1.5e-9/coil_q}
* matches l_half_p
l_half_n outn nn 0.75n
* matches r_half_p
r_half_n nn ct {3.14159265*4e9*1.5e-9/coil_q}

* oxide and substrate under each end
c_oxide_p outp sp 35f
r_substrate_p sp vss 50
c_oxide_n outn sn 35f
r_substrate_n sn vss 50
.ends coil
