.subckt div2 clk ref q p vdd vss

* TOGGLE STAGE
* TSPC flop with its inverted output qb fed back as data, so q toggles on every rising clk
N1 x1 qb vdd vdd pmos_lvt l=20n nfin=2  $ precharge path for n1 while clk is low
N2 n1 clk x1 vdd pmos_lvt l=20n nfin=2
N3 n1 qb vss vss nmos_lvt l=20n nfin=1  $ single pull-down, n1 only needs to fall once per toggle
N4 n2 clk vdd vdd pmos_lvt l=20n nfin=2
N5 n2 n1 x2 vss nmos_lvt l=20n nfin=2  $ evaluate stack, 2 fins to discharge n2 in a quarter period at 7.5 GHz
N6 x2 clk vss vss nmos_lvt l=20n nfin=2
N7 qb n2 vdd vdd pmos_lvt l=20n nfin=2
N8 qb n2 x3 vss nmos_lvt l=20n nfin=3  $ 3 fins so the stack pulls qb down against the keeper
N9 x3 clk vss vss nmos_lvt l=20n nfin=3

* Keep qb static while clk is low, because q is sampled half a period after each toggle.
N10a qb q k5 vdd pmos_lvt l=20n nfin=1  $ weak keeper, two stacked gates
N10b k5 q vdd vdd pmos_lvt l=20n nfin=1  $ second gate of the stack
N11a qb q k6 vss nmos_lvt l=20n nfin=1  $ weak keeper, two stacked gates
N11b k6 q vss vss nmos_lvt l=20n nfin=1  $ second gate of the stack

* OUTPUT DRIVER
N12 q qb vdd vdd pmos_lvt l=20n nfin=3  $ drives the counter input, a read-out flop and the parity flop
N13 q qb vss vss nmos_lvt l=20n nfin=3

* PARITY FLOP CLOCK
N14 refn ref vdd vdd pmos_lvt l=20n nfin=1
N15 refn ref vss vss nmos_lvt l=20n nfin=1
N16 refp refn vdd vdd pmos_lvt l=20n nfin=1
N17 refp refn vss vss nmos_lvt l=20n nfin=1

* PARITY MASTER
* transparent while ref is low
N18 q refn m vss nmos_lvt l=20n nfin=1
N19 q refp m vdd pmos_lvt l=20n nfin=1
N20 mb m vdd vdd pmos_lvt l=20n nfin=1
N21 mb m vss vss nmos_lvt l=20n nfin=1
N22 k1 mb vdd vdd pmos_lvt l=20n nfin=1
N23 m refn k1 vdd pmos_lvt l=20n nfin=1
N24 m refp k2 vss nmos_lvt l=20n nfin=1
N25 k2 mb vss vss nmos_lvt l=20n nfin=1

* PARITY SLAVE
* transparent while ref is high
N26 mb refp s vss nmos_lvt l=20n nfin=1
N27 mb refn s vdd pmos_lvt l=20n nfin=1
N28 p s vdd vdd pmos_lvt l=20n nfin=2  $ drives a read-out flop input
N29 p s vss vss nmos_lvt l=20n nfin=2
N30 k3 p vdd vdd pmos_lvt l=20n nfin=1
N31 s refp k3 vdd pmos_lvt l=20n nfin=1
N32 s refn k4 vss nmos_lvt l=20n nfin=1
N33 k4 p vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw1 x1 vss {wire_c}
Cw2 n1 vss {wire_c}
Cw3 n2 vss {wire_c}
Cw4 x2 vss {wire_c}
Cw5 x3 vss {wire_c}
Cw6 qb vss {wire_c}
Cw7 q vss {wire_c}
Cw8 refn vss {wire_c}
Cw9 refp vss {wire_c}
Cw10 m vss {wire_c}
Cw11 mb vss {wire_c}
Cw12 k1 vss {wire_c}
Cw13 k2 vss {wire_c}
Cw14 s vss {wire_c}
Cw15 k3 vss {wire_c}
Cw16 k4 vss {wire_c}
Cw17 p vss {wire_c}
Cw18 k5 vss {wire_c}
Cw19 k6 vss {wire_c}

.ends div2
