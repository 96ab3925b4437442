* BANK CELL
* n units on one plate net behind one switch. The switch gate takes its line only through a
* transmission gate open while the stage's node is low, so a cell engages with its plate at 0 V and
* is released with no charge on its capacitor, and each stage takes its band and fine changes
* together in its own window. Released at any other point, a plate swung below ground, where the off
* switch's channel conducted near -0.3 V and the plate took about 7 ns to settle, and a 16-unit cell
* engaging on a high node pulled it low and cut a period by up to 9%.
.subckt bank_cell out on window window_b vss vdd n=1 unit=1e-17 fins=1 pass=1 gate_load=1e-17 hold=1e6 wire=1e-18
Ntn gate window on vss nmos_lvt l=20n nfin={pass}
Ntp gate window_b on vdd pmos_lvt l=20n nfin={pass}
Rk gate on 1e8  $ a stopped ring still takes its code, far slower than any window
C1 out plate {n*unit*cap_scale}
N1 plate gate vss vss nmos_lvt l=20n nfin={n*fins}
Cw plate vss {wire}
Rh out plate {hold/n}
Cg gate vss {n*gate_load*cap_scale}
Cwg gate vss {wire}
.ends bank_cell

* BAND CELL
.subckt band_cell out on window window_b vss vdd n=1
Xu out on window window_b vss vdd bank_cell n={n}
+ unit=3.4e-15       $ sets the slowest code under 2.4 GHz at ff
+ fins=3             $ R*C of a few ps, well under the edge
+ pass={max(1, n/2)} $ switch gate settles well inside the window
+ gate_load=2e-16    $ holds an off gate near 0 V while the plate swings under it
+ hold=2e6           $ holds the plate's mean at the node's against leakage
+ wire={wire_c}      $ one routed plate and one routed gate
.ends band_cell

* FINE CELL
* A closed gate floats, so it needs the band cell's hold capacitor too. Without it a 32-unit gate rose
* 0.24 V under a full plate swing and its switch leaked 11 uA at ss, 0 C.
.subckt fine_cell out on window window_b vss vdd n=1 pass=1
Xu out on window window_b vss vdd bank_cell n={n} pass={pass}
+ unit=42e-18        $ unit step of about 1/100 band after its plate parasitics
+ fins=1             $ the smallest switch, which sets the unit plate
+ gate_load=6.7e-17  $ the band cell's 0.067 fF a switch fin, 67 mV of bounce at ss
+ hold=10e6          $ six times the unit capacitor's reactance at 2.4 GHz, 0.6 ns to settle
+ wire={n*wire_c/32} $ a 32-unit cell carries one routed plate and one routed gate
.ends fine_cell

.subckt ring_stage in out next tap b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss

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

* WINDOW
* Open while the stage input and the next node are both high, a stage delay inside each low half of
* the node on either side. The pMOS half of each transmission gate closes last, so an engaging cell
* that arrives as the window closes gets further than a releasing one.
* The drivers keep 4 fins for 59 transmission-gate fins. With 8 fins, 18 of 128 hop decks at ss, 0 C
* and bands 15 and 16 stopped at a time step too small as a stage's window opened; with 4 they ran.
Nwn1 open_b in wmid vss nmos_lvt l=20n nfin=4
Nwn2 wmid next vss vss nmos_lvt l=20n nfin=4
Nwp1 open_b in vdd vdd pmos_lvt l=20n nfin=2
Nwp2 open_b next vdd vdd pmos_lvt l=20n nfin=2
Nin window open_b vss vss nmos_lvt l=20n nfin=4  $ drives 59 transmission-gate fins
Nip window open_b vdd vdd pmos_lvt l=20n nfin=4
Nibn window_b window vss vss nmos_lvt l=20n nfin=4  $ drives 59 transmission-gate fins
Nibp window_b window vdd vdd pmos_lvt l=20n nfin=4
Cwo open_b vss {wire_c}
Cww window vss {wire_c}
Cwwb window_b vss {wire_c}
* These slow the window's edges toward the ring's own. With only their wires and gates, ring decks
* at band 31 and 0 C stopped at a time step too small at tt and ss, at a sixtieth of the period.
Cso open_b vss 1e-15
Csw window vss 1e-15
Cswb window_b vss 1e-15

* BAND BANK
Xb0 out b0 window window_b vss vdd band_cell n=1
Xb1 out b1 window window_b vss vdd band_cell n=2
Xb2 out b2 window window_b vss vdd band_cell n=4
Xb3 out b3 window window_b vss vdd band_cell n=8
Xb4 out b4 window window_b vss vdd band_cell n=16

* FINE BANK
* Five binary cells and seven thermometer cells of 32 units, behind the band cells' window. One pass
* fin for about six switch fins, as in the band cells: a wider pass gate settled no faster, because
* each line's BUFx2 sets how fast a gate follows it once a window opens.
Xf0 out f0 window window_b vss vdd fine_cell n=1 pass=1
Xf1 out f1 window window_b vss vdd fine_cell n=2 pass=1
Xf2 out f2 window window_b vss vdd fine_cell n=4 pass=1
Xf3 out f3 window window_b vss vdd fine_cell n=8 pass=2
Xf4 out f4 window window_b vss vdd fine_cell n=16 pass=3
Xf5 out f5 window window_b vss vdd fine_cell n=32 pass=5
Xf6 out f6 window window_b vss vdd fine_cell n=32 pass=5
Xf7 out f7 window window_b vss vdd fine_cell n=32 pass=5
Xf8 out f8 window window_b vss vdd fine_cell n=32 pass=5
Xf9 out f9 window window_b vss vdd fine_cell n=32 pass=5
Xf10 out f10 window window_b vss vdd fine_cell n=32 pass=5
Xf11 out f11 window window_b vss vdd fine_cell n=32 pass=5
.ends ring_stage

.subckt ring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss
X0 p4 p0 p1 t0 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X1 p0 p1 p2 t1 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X2 p1 p2 p3 t2 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X3 p2 p3 p4 t3 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
X4 p3 p4 p0 t4 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdd vss ring_stage
.ends ring
