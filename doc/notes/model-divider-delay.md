# Model bench: divider delay

The first divider deck gave no fdiv edge, because the CML divider driven by an ideal sine sat in its balanced state. A 100 µA pulse of 100 ps across q_p and q_n, standing in for noise as the loop bench's kick does, starts it. Read from the feedback clock's rising edge to the next fdiv rising edge, the TSPC chain gave 441 ps, close to the 500 ps clock period, where a longer delay would be taken for a shorter one. The chain is now read stage by stage through its ripple clocks (ck2, ck3, ck4), each from its clock's rising edge to its output's rising edge, which gave 65, 88, 110 and 181 ps at tt, 443 ps in all.
