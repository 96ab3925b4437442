.subckt ring_stage in out tap b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss

* INVERTER
Nn out in vss vss nmos_lvt l=40n nfin=20  $ 2x length for flicker, fins set by the bank load at ss
Np out in vdd vdd pmos_lvt l=40n nfin=25  $ wider than the NMOS to even rise and fall
Cw out vss {wire_c}  $ stage net across both banks

* TAP
Ntn tap out vss vss nmos_lvt l=20n nfin=3  $ sharp edge into about 1.5 fF of clock inputs
Ntp tap out vdd vdd pmos_lvt l=20n nfin=4  $ one fin over the NMOS for an even tap edge

* BAND BANK
Cb0 out mb0 {1.900e-15*cap_scale} $ band unit, about 1.73 fF switched after the wire on mb
Nb0 mb0 b0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins keep R*C a few ps, well under the edge
Cwb0 mb0 vss {wire_c}  $ wire between cap and switch
Cb1 out mb1 {1.900e-15*cap_scale} $ band unit
Nb1 mb1 b1 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb1 mb1 vss {wire_c}
Cb2 out mb2 {1.900e-15*cap_scale} $ band unit
Nb2 mb2 b2 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb2 mb2 vss {wire_c}
Cb3 out mb3 {1.900e-15*cap_scale} $ band unit
Nb3 mb3 b3 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb3 mb3 vss {wire_c}
Cb4 out mb4 {1.900e-15*cap_scale} $ band unit
Nb4 mb4 b4 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb4 mb4 vss {wire_c}
Cb5 out mb5 {1.900e-15*cap_scale} $ band unit
Nb5 mb5 b5 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb5 mb5 vss {wire_c}
Cb6 out mb6 {1.900e-15*cap_scale} $ band unit
Nb6 mb6 b6 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb6 mb6 vss {wire_c}
Cb7 out mb7 {1.900e-15*cap_scale} $ band unit
Nb7 mb7 b7 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb7 mb7 vss {wire_c}
Cb8 out mb8 {1.900e-15*cap_scale} $ band unit
Nb8 mb8 b8 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb8 mb8 vss {wire_c}
Cb9 out mb9 {1.900e-15*cap_scale} $ band unit
Nb9 mb9 b9 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb9 mb9 vss {wire_c}
Cb10 out mb10 {1.900e-15*cap_scale} $ band unit
Nb10 mb10 b10 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb10 mb10 vss {wire_c}
Cb11 out mb11 {1.900e-15*cap_scale} $ band unit
Nb11 mb11 b11 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb11 mb11 vss {wire_c}
Cb12 out mb12 {1.900e-15*cap_scale} $ band unit
Nb12 mb12 b12 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb12 mb12 vss {wire_c}
Cb13 out mb13 {1.900e-15*cap_scale} $ band unit
Nb13 mb13 b13 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb13 mb13 vss {wire_c}
Cb14 out mb14 {1.900e-15*cap_scale} $ band unit
Nb14 mb14 b14 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb14 mb14 vss {wire_c}
Cb15 out mb15 {1.900e-15*cap_scale} $ band unit
Nb15 mb15 b15 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb15 mb15 vss {wire_c}
Cb16 out mb16 {1.900e-15*cap_scale} $ band unit
Nb16 mb16 b16 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb16 mb16 vss {wire_c}
Cb17 out mb17 {1.900e-15*cap_scale} $ band unit
Nb17 mb17 b17 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb17 mb17 vss {wire_c}
Cb18 out mb18 {1.900e-15*cap_scale} $ band unit
Nb18 mb18 b18 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb18 mb18 vss {wire_c}
Cb19 out mb19 {1.900e-15*cap_scale} $ band unit
Nb19 mb19 b19 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb19 mb19 vss {wire_c}
Cb20 out mb20 {1.900e-15*cap_scale} $ band unit
Nb20 mb20 b20 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb20 mb20 vss {wire_c}
Cb21 out mb21 {1.900e-15*cap_scale} $ band unit
Nb21 mb21 b21 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb21 mb21 vss {wire_c}
Cb22 out mb22 {1.900e-15*cap_scale} $ band unit
Nb22 mb22 b22 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb22 mb22 vss {wire_c}
Cb23 out mb23 {1.900e-15*cap_scale} $ band unit
Nb23 mb23 b23 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb23 mb23 vss {wire_c}
Cb24 out mb24 {1.900e-15*cap_scale} $ band unit
Nb24 mb24 b24 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb24 mb24 vss {wire_c}
Cb25 out mb25 {1.900e-15*cap_scale} $ band unit
Nb25 mb25 b25 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb25 mb25 vss {wire_c}
Cb26 out mb26 {1.900e-15*cap_scale} $ band unit
Nb26 mb26 b26 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb26 mb26 vss {wire_c}
Cb27 out mb27 {1.900e-15*cap_scale} $ band unit
Nb27 mb27 b27 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb27 mb27 vss {wire_c}
Cb28 out mb28 {1.900e-15*cap_scale} $ band unit
Nb28 mb28 b28 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb28 mb28 vss {wire_c}
Cb29 out mb29 {1.900e-15*cap_scale} $ band unit
Nb29 mb29 b29 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb29 mb29 vss {wire_c}
Cb30 out mb30 {1.900e-15*cap_scale} $ band unit
Nb30 mb30 b30 vss vss nmos_lvt l=20n nfin=3 $ band switch
Cwb30 mb30 vss {wire_c}

* FINE BANK
Cf0 out mf0 {51.7e-18*cap_scale} $ 1 fine unit, sized against the wire on its own net
Nf0 mf0 f0 vss vss nmos_lvt l=20n nfin=1 $ one fin keeps the off residue small
Cwf0 mf0 vss {wire_c}
Cf1 out mf1 {77.5e-18*cap_scale} $ 2 fine units, sized against the wire on its own net
Nf1 mf1 f1 vss vss nmos_lvt l=20n nfin=1 $ fine switch
Cwf1 mf1 vss {wire_c}
Cf2 out mf2 {118.6e-18*cap_scale} $ 4 fine units, sized against the wire on its own net
Nf2 mf2 f2 vss vss nmos_lvt l=20n nfin=1 $ fine switch
Cwf2 mf2 vss {wire_c}
Cf3 out mf3 {187.2e-18*cap_scale} $ 8 fine units, sized against the wire on its own net
Nf3 mf3 f3 vss vss nmos_lvt l=20n nfin=1 $ fine switch
Cwf3 mf3 vss {wire_c}
Cf4 out mf4 {306.8e-18*cap_scale} $ 16 fine units, sized against the wire on its own net
Nf4 mf4 f4 vss vss nmos_lvt l=20n nfin=1 $ fine switch
Cwf4 mf4 vss {wire_c}
Cf5 out mf5 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf5 mf5 f5 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf5 mf5 vss {wire_c}
Cf6 out mf6 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf6 mf6 f6 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf6 mf6 vss {wire_c}
Cf7 out mf7 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf7 mf7 f7 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf7 mf7 vss {wire_c}
Cf8 out mf8 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf8 mf8 f8 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf8 mf8 vss {wire_c}
Cf9 out mf9 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf9 mf9 f9 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf9 mf9 vss {wire_c}
Cf10 out mf10 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf10 mf10 f10 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf10 mf10 vss {wire_c}
Cf11 out mf11 {525.6e-18*cap_scale} $ 32 fine units, thermometer
Nf11 mf11 f11 vss vss nmos_lvt l=20n nfin=1 $ thermometer switch
Cwf11 mf11 vss {wire_c}
.ends ring_stage

.subckt ring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss
X0 p4 p0 t0
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X1 p0 p1 t1
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X2 p1 p2 t2
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X3 p2 p3 t3
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X4 p3 p4 t4
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
.ends ring
