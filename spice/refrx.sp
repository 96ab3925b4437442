.subckt refrx ref_in ref vdd vss
N1 ref_b ref_in vss vss nmos_lvt l=20n nfin=3 $ 0.35 fF on the 50 ohm line, fanout 3.7 into the driver
N2 ref_b ref_in vdd vdd pmos_lvt l=20n nfin=3 $ equal to N1 so the 30 ps input edge switches near mid-rail
N3 ref ref_b vss vss nmos_lvt l=20n nfin=10 $ 6 fF of sampler and flop clocks in 12 ps at ss
N4 ref ref_b vdd vdd pmos_lvt l=20n nfin=12 $ 1.2x N3 because the pmos is the weaker device at ss
Cw1 ref_b vss {wire_c}
.ends refrx
