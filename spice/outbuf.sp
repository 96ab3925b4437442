.subckt outbuf in clk_out vdd vss
N1 n1 in vss vss nmos_lvt l=20n nfin=2 $ 0.23 fF of gate on the ring tap t0
N2 n1 in vdd vdd pmos_lvt l=20n nfin=2 $ equal to N1 to keep the tap load small
N3 n2 n1 vss vss nmos_lvt l=20n nfin=9 $ fanout 4.5 a stage from 0.23 fF to 100 fF
N4 n2 n1 vdd vdd pmos_lvt l=20n nfin=9 $ fanout 4.5
N5 n3 n2 vss vss nmos_lvt l=20n nfin=40 $ fanout 4.5
N6 n3 n2 vdd vdd pmos_lvt l=20n nfin=40 $ fanout 4.5
N7 clk_out n3 vss vss nmos_lvt l=20n nfin=180 $ 100 fF clock tree root in 9 ps at tt
N8 clk_out n3 vdd vdd pmos_lvt l=20n nfin=216 $ 1.2x N7 to even out rise and fall at ss
Cw1 n1 vss {wire_c}
Cw2 n2 vss {wire_c}
Cw3 n3 vss {wire_c}
.ends outbuf
