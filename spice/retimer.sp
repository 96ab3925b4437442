.subckt retimer_flop clk d db q qb vdd vss

* MASTER
* Open while clk is high. The write pair overpowers the latch pull-ups, and once clk falls the
* cross-coupled pair regenerates with no clocked device in its loop, which keeps tau short.
Nmk tail clk vss vss nmos_slvt l=20n nfin=6 $ one fin above the write pair it feeds
Nmd mb d tail vss nmos_slvt l=20n nfin=5 $ write strength against the latch pull-ups
Nmdb m db tail vss nmos_slvt l=20n nfin=5
Nmn1 mb m vss vss nmos_slvt l=20n nfin=6 $ regeneration gain
Nmn2 m mb vss vss nmos_slvt l=20n nfin=6
Nmp1 mb m vdd vdd pmos_slvt l=20n nfin=2 $ weak so the write wins at ss
Nmp2 m mb vdd vdd pmos_slvt l=20n nfin=2
Cwt tail vss {wire_c}
Cwm m vss {wire_c}
Cwmb mb vss {wire_c}

* SLAVE
* Open while clk is low, written from the held master through a pull-up pair.
Nsk top clk vdd vdd pmos_slvt l=20n nfin=3
Nsm s mb top vdd pmos_slvt l=20n nfin=2 $ small to keep load off the master
Nsmb sb m top vdd pmos_slvt l=20n nfin=2
Nsn1 sb s vss vss nmos_slvt l=20n nfin=1 $ weak so the write wins
Nsn2 s sb vss vss nmos_slvt l=20n nfin=1
Nsp1 sb s vdd vdd pmos_slvt l=20n nfin=1
Nsp2 s sb vdd vdd pmos_slvt l=20n nfin=1
Cwtop top vss {wire_c}
Cws s vss {wire_c}
Cwsb sb vss {wire_c}

* OUTPUTS
Nqn q sb vss vss nmos_slvt l=20n nfin=1
Nqp q sb vdd vdd pmos_slvt l=20n nfin=1
Nqbn qb s vss vss nmos_slvt l=20n nfin=1
Nqbp qb s vdd vdd pmos_slvt l=20n nfin=1

.ends retimer_flop

.subckt retimer clk ref ckr vdd vss

* REFERENCE INPUT
Nin refb ref vss vss nmos_lvt l=20n nfin=1 $ single small load on the shared ref net
Nip refb ref vdd vdd pmos_lvt l=20n nfin=1
Ndn refd refb vss vss nmos_lvt l=20n nfin=2
Ndp refd refb vdd vdd pmos_lvt l=20n nfin=2
Cwr1 refb vss {wire_c}
Cwr2 refd vss {wire_c}

* FLOPS
* Three flops give the first two a whole period each to resolve. With two, doubled wires at ss
* left the first flop's tau at 3.5 ps and the MTBF near a year.
Xfirst clk refd refb q1 q1b vdd vss retimer_flop
Xsecond clk q1 q1b q2 q2b vdd vss retimer_flop
Xthird clk q2 q2b q3 q3b vdd vss retimer_flop
Cwq1 q1 vss {wire_c}
Cwq1b q1b vss {wire_c}
Cwq2 q2 vss {wire_c}
Cwq2b q2b vss {wire_c}
Cwq3 q3 vss {wire_c}
Cwq3b q3b vss {wire_c}

* CKR DRIVER
Nbn ckr q3b vss vss nmos_lvt l=20n nfin=4 $ 8 fF of counter clock inputs
Nbp ckr q3b vdd vdd pmos_lvt l=20n nfin=4
Cwc ckr vss {wire_c}

.ends retimer
