* BANK CELL
* A cell of n units, each a capacitor, switch fins, plate wire and holding resistor, so that every
* parasitic of the plate scales with n and a cell of n units switches exactly n unit steps.
* The resistor across the capacitor holds an off plate at the node's mean level, mid-supply, so it
* swings inside the rails. The operating point of the bench decks is fragile to these values. Held
* to vdd at 500 kohm, or with 100 Mohm units, it failed on some decks.
.subckt bank_cell out on vss n=1 c=1e-17 fins=1 wire=1e-18 hold=1e6
C1 out plate {n*c*cap_scale}
N1 plate on vss vss nmos_lvt l=20n nfin={n*fins}
Cw plate vss {n*wire}
Rh out plate {hold/n}
.ends bank_cell

* BAND CELL
.subckt band_cell out on vss
Xu out on vss bank_cell n=1
+ c=3.4e-15   $ band unit, sets the slowest code under 2.4 GHz at ff
+ fins=3       $ R*C of a few ps, well under the edge
+ wire={wire_c}  $ one routed plate
+ hold=2e6     $ a hundred times the capacitor's reactance at 2.4 GHz, 7 ns to settle
.ends band_cell

* FINE CELL
.subckt fine_cell out on vss n=1
Xu out on vss bank_cell n={n}
+ c=42e-18     $ unit step of about 1/100 band after its plate parasitics
+ fins=1       $ the smallest switch, which sets the unit plate
+ wire={wire_c/32}  $ a 32-unit cell carries one routed plate
+ hold=10e6    $ six times the unit capacitor's reactance at 2.4 GHz, 0.6 ns to settle
.ends fine_cell

.subckt ring_stage in out tap b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+ b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss

* INVERTER
* Each half is two stacked 20 nm gates for a 40 nm channel, with no wire on the shared middle diffusion.
Nn1 out in nmid vss nmos_lvt l=20n nfin=48  $ fastest code over 5.35 GHz at ss against the bank residues
Nn2 nmid in vss vss nmos_lvt l=20n nfin=48  $ lower gate of the same channel
Np1 out in pmid vdd pmos_lvt l=20n nfin=64  $ wider than the NMOS to even rise and fall
Np2 pmid in vdd vdd pmos_lvt l=20n nfin=64  $ lower gate of the same channel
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
* Five binary cells and seven thermometer cells of 32 units
Xf0 out f0 vss fine_cell n=1
Xf1 out f1 vss fine_cell n=2
Xf2 out f2 vss fine_cell n=4
Xf3 out f3 vss fine_cell n=8
Xf4 out f4 vss fine_cell n=16
Xf5 out f5 vss fine_cell n=32
Xf6 out f6 vss fine_cell n=32
Xf7 out f7 vss fine_cell n=32
Xf8 out f8 vss fine_cell n=32
Xf9 out f9 vss fine_cell n=32
Xf10 out f10 vss fine_cell n=32
Xf11 out f11 vss fine_cell n=32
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
