* BAND CELL
.subckt band_cell out on vss
C1 out plate {2.15e-15*cap_scale} $ band unit, 13% over the first cut so the slowest code stays under 2.4 GHz at ff
N1 plate on vss vss nmos_lvt l=20n nfin=3 $ 3 fins keep R*C a few ps, well under the edge
Cw plate vss {wire_c}
.ends band_cell

* FINE CELL
* The off cell's step is the series residue of its capacitor with the 0.15 fF of wire on its
* plate, so each instance is sized against that wire.
.subckt fine_cell out on vss c=1e-17
C1 out plate {c*cap_scale} $ sized per instance for its weight
N1 plate on vss vss nmos_lvt l=20n nfin=1 $ one fin keeps the off residue small
Cw plate vss {wire_c}
.ends fine_cell

.subckt ring_stage in out tap b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+ b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss

* INVERTER
Nn out in vss vss nmos_lvt l=40n nfin=20  $ 2x length for flicker, fins set by the bank load at ss
Np out in vdd vdd pmos_lvt l=40n nfin=25  $ wider than the NMOS to even rise and fall
Cw out vss {wire_c}  $ stage net across both banks

* TAP
Ntn tap out vss vss nmos_lvt l=20n nfin=3  $ sharp edge into about 1.5 fF of clock inputs
Ntp tap out vdd vdd pmos_lvt l=20n nfin=4  $ one fin over the NMOS for an even tap edge

* BAND BANK
Xb0 out b0 vss band_cell
Xb1 out b1 vss band_cell
Xb2 out b2 vss band_cell
Xb3 out b3 vss band_cell
Xb4 out b4 vss band_cell
Xb5 out b5 vss band_cell
Xb6 out b6 vss band_cell
Xb7 out b7 vss band_cell
Xb8 out b8 vss band_cell
Xb9 out b9 vss band_cell
Xb10 out b10 vss band_cell
Xb11 out b11 vss band_cell
Xb12 out b12 vss band_cell
Xb13 out b13 vss band_cell
Xb14 out b14 vss band_cell
Xb15 out b15 vss band_cell
Xb16 out b16 vss band_cell
Xb17 out b17 vss band_cell
Xb18 out b18 vss band_cell
Xb19 out b19 vss band_cell
Xb20 out b20 vss band_cell
Xb21 out b21 vss band_cell
Xb22 out b22 vss band_cell
Xb23 out b23 vss band_cell
Xb24 out b24 vss band_cell
Xb25 out b25 vss band_cell
Xb26 out b26 vss band_cell
Xb27 out b27 vss band_cell
Xb28 out b28 vss band_cell
Xb29 out b29 vss band_cell
Xb30 out b30 vss band_cell

* FINE BANK
* Binary cells of 1 to 16 units and seven thermometer cells of 32 units, about 1.85 band units in
* all at tt. The binary sizes were trimmed once against the carries measured at tt, band 0,
* where sizes from the series model alone left the 31 to 32 carry at -3.3 mean steps.
Xf0 out f0 vss fine_cell c=72.4e-18 $ 1 unit of about 16.5 aF after the wire
Xf1 out f1 vss fine_cell c=83.1e-18 $ 2 units
Xf2 out f2 vss fine_cell c=128.1e-18 $ 4 units
Xf3 out f3 vss fine_cell c=205.4e-18 $ 8 units
Xf4 out f4 vss fine_cell c=340.2e-18 $ 16 units
Xf5 out f5 vss fine_cell c=664.0e-18 $ 32 units
Xf6 out f6 vss fine_cell c=664.0e-18 $ 32 units
Xf7 out f7 vss fine_cell c=664.0e-18 $ 32 units
Xf8 out f8 vss fine_cell c=664.0e-18 $ 32 units
Xf9 out f9 vss fine_cell c=664.0e-18 $ 32 units
Xf10 out f10 vss fine_cell c=664.0e-18 $ 32 units
Xf11 out f11 vss fine_cell c=664.0e-18 $ 32 units
.ends ring_stage

.subckt ring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd
+ vss
X0 p4 p0 t0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X1 p0 p1 t1 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X2 p1 p2 t2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X3 p2 p3 t3 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X4 p3 p4 t4 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
.ends ring
