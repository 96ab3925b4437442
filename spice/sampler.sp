.subckt sampler ref in out vdd vss

* THRESHOLD REFERENCE
* A shorted inverter sits at the inverter switching point, which tracks the ring's own crossings over corners.
Nvp1 level level vp vdd pmos_lvt l=20n nfin=1 $ two stacked gates keep the bias current to a few uA
Nvp2 vp level vdd vdd pmos_lvt l=20n nfin=1 $ second gate of the long pull-up
Nvn1 level level vn vss nmos_lvt l=20n nfin=1 $ two stacked gates, equal to the pull-up stack
Nvn2 vn level vss vss nmos_lvt l=20n nfin=1 $ second gate of the long pull-down
Cv level vss {4e-15*cap_scale} $ holds the level against kickback from the pair
Cwv level vss {wire_c}
Cwvp vp vss {wire_c}
Cwvn vn vss {wire_c}

* SENSE AMPLIFIER
Ntail tail ref vss vss nmos_slvt l=20n nfin=8 $ sets the integration current
Nia xa in tail vss nmos_slvt l=20n nfin=8 $ pair area for 15 mV sigma offset
Nib xb level tail vss nmos_slvt l=20n nfin=8 $ matches the input device
Nla sa sb xa vss nmos_lvt l=20n nfin=3
Nlb sb sa xb vss nmos_lvt l=20n nfin=3
Npa sa sb vdd vdd pmos_lvt l=20n nfin=2
Npb sb sa vdd vdd pmos_lvt l=20n nfin=2
Nra sa ref vdd vdd pmos_lvt l=20n nfin=1
Nrb sb ref vdd vdd pmos_lvt l=20n nfin=1
Nrxa xa ref vdd vdd pmos_lvt l=20n nfin=1 $ clears the pair drains so no decision is remembered
Nrxb xb ref vdd vdd pmos_lvt l=20n nfin=1
Cwt tail vss {wire_c}
Cwxa xa vss {wire_c}
Cwxb xb vss {wire_c}
Cwsa sa vss {wire_c}
Cwsb sb vss {wire_c}

* OUTPUT LATCH
* Buffers keep the latch state off sa and sb, whose unequal loading would otherwise give
* a history-dependent offset. ia rises when in was high and sets the latch.
Nian ia sa vss vss nmos_lvt l=20n nfin=2 $ equal to the ib buffer to keep sa and sb balanced
Niap ia sa vdd vdd pmos_lvt l=20n nfin=2
Nibn ib sb vss vss nmos_lvt l=20n nfin=2 $ also drives the fast pull-down of out
Nibp ib sb vdd vdd pmos_lvt l=20n nfin=2
Nbn1 qb ia vss vss nmos_lvt l=20n nfin=1
Nbn2 qb q vss vss nmos_lvt l=20n nfin=1
Nbp1 nb ia vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR
Nbp2 qb q nb vdd pmos_lvt l=20n nfin=2
Nqn1 q ib vss vss nmos_lvt l=20n nfin=1
Nqn2 q qb vss vss nmos_lvt l=20n nfin=1
Nqp1 nq ib vdd vdd pmos_lvt l=20n nfin=2
Nqp2 q qb nq vdd pmos_lvt l=20n nfin=2
Nop out qb vdd vdd pmos_lvt l=20n nfin=2 $ drives the read-out register input
Non out qb vss vss nmos_lvt l=20n nfin=2
* A low decision pulls out down straight from ib and overrides the output inverter until the
* latch follows, which saves two gate delays on the slower half of the latch.
Nof out ib vss vss nmos_lvt l=20n nfin=4 $ overrides the 2-fin pull-up
Cwia ia vss {wire_c}
Cwib ib vss {wire_c}
Cwq q vss {wire_c}
Cwqb qb vss {wire_c}
Cwnq nq vss {wire_c}
Cwnb nb vss {wire_c}
Cwo out vss {wire_c}

.ends sampler
