.subckt counter_flop d a b s q vdd vss drive=1

* Static transmission-gate master-slave pair with clocked-inverter keepers, the master open
* while a is high and the slave while b is high. Every device has one fin except the output inverter.

* MASTER
N1 d a m vss nmos_lvt l=20n nfin=1
N2 d b m vdd pmos_lvt l=20n nfin=1
N3 mb m vdd vdd pmos_lvt l=20n nfin=1
N4 mb m vss vss nmos_lvt l=20n nfin=1
N5 k1 mb vdd vdd pmos_lvt l=20n nfin=1
N6 m a k1 vdd pmos_lvt l=20n nfin=1
N7 m b k2 vss nmos_lvt l=20n nfin=1
N8 k2 mb vss vss nmos_lvt l=20n nfin=1

* SLAVE
N9 mb b s vss nmos_lvt l=20n nfin=1
N10 mb a s vdd pmos_lvt l=20n nfin=1
N11 q s vdd vdd pmos_lvt l=20n nfin={drive}  $ set by the load of each instance
N12 q s vss vss nmos_lvt l=20n nfin={drive}
N13 k3 q vdd vdd pmos_lvt l=20n nfin=1
N14 s b k3 vdd pmos_lvt l=20n nfin=1
N15 s a k4 vss nmos_lvt l=20n nfin=1
N16 k4 q vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw1 m vss {wire_c}
Cw2 mb vss {wire_c}
Cw3 k1 vss {wire_c}
Cw4 k2 vss {wire_c}
Cw5 s vss {wire_c}
Cw6 k3 vss {wire_c}
Cw7 k4 vss {wire_c}
Cw8 q vss {wire_c}

.ends counter_flop

.subckt counter q clk ckr s0 s1 s2 s3 s4 p o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 wdclk vdd vss

* RIPPLE COUNTER
* The master is open while the stage clock is high, so each bit toggles on the falling edge of the one below.
N1 qn q vdd vdd pmos_lvt l=20n nfin=2  $ clocks the slave of r0 on falling q
N2 qn q vss vss nmos_lvt l=20n nfin=2
Xr0 r0n q qn r0s r0 vdd vss counter_flop drive=2  $ next stage clock, own inverter and a read-out flop
N3 r0n r0 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N4 r0n r0 vss vss nmos_lvt l=20n nfin=2
Xr1 r1n r0 r0n r1s r1 vdd vss counter_flop drive=2  $ next stage clock, own inverter and a read-out flop
N5 r1n r1 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N6 r1n r1 vss vss nmos_lvt l=20n nfin=2
Xr2 r2n r1 r1n r2s r2 vdd vss counter_flop drive=2  $ next stage clock, own inverter and a read-out flop
N7 r2n r2 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N8 r2n r2 vss vss nmos_lvt l=20n nfin=2
Xr3 r3n r2 r2n r3s r3 vdd vss counter_flop drive=2  $ next stage clock, own inverter and a read-out flop
N9 r3n r3 vdd vdd pmos_lvt l=20n nfin=1  $ feedback and watchdog buffer only
N10 r3n r3 vss vss nmos_lvt l=20n nfin=1

* WATCHDOG CLOCK
N11 wdclk r3n vdd vdd pmos_lvt l=20n nfin=2  $ drives the watchdog flop in the logic
N12 wdclk r3n vss vss nmos_lvt l=20n nfin=2

* ARMING
* ckr is sampled on rising clk, half a period after it rises, so the falling clk edge that launched ckr can never fire the one-shot.
* The window f1 and not f3 spans two clk periods, and q is high at exactly one of its two falling clk edges.
N13 clkn clk vdd vdd pmos_lvt l=20n nfin=1
N14 clkn clk vss vss nmos_lvt l=20n nfin=1
N15 clkp clkn vdd vdd pmos_lvt l=20n nfin=2  $ clocks three flops
N16 clkp clkn vss vss nmos_lvt l=20n nfin=2
Xf1 ckr clkn clkp f1s f1 vdd vss counter_flop
Xf2 f1 clkn clkp f2s f2 vdd vss counter_flop
Xf3 f2 clkn clkp f3s f3 vdd vss counter_flop

* ONE-SHOT CLOCK
* The gate takes clk itself rather than clkp to avoid a runt pulse when q rises after a rising clk edge.

* nand of f1, not f3 and q
N17 enableb f1 vdd vdd pmos_lvt l=20n nfin=1
N18 enableb f3s vdd vdd pmos_lvt l=20n nfin=1
N19 enableb q vdd vdd pmos_lvt l=20n nfin=1
N20 enableb f1 x1 vss nmos_lvt l=20n nfin=2  $ three-high stack
N21 x1 f3s x2 vss nmos_lvt l=20n nfin=2
N22 x2 q vss vss nmos_lvt l=20n nfin=2

* nor of clk and enableb
N23 x3 clk vdd vdd pmos_lvt l=20n nfin=2  $ two-high stack for the rising one-shot edge
N24 shot enableb x3 vdd pmos_lvt l=20n nfin=2
N25 shot clk vss vss nmos_lvt l=20n nfin=1
N26 shot enableb vss vss nmos_lvt l=20n nfin=1

N27 shotn shot vdd vdd pmos_lvt l=20n nfin=1
N28 shotn shot vss vss nmos_lvt l=20n nfin=1
N29 shotp shotn vdd vdd pmos_lvt l=20n nfin=2  $ clocks four read-out flops
N30 shotp shotn vss vss nmos_lvt l=20n nfin=2

* READ-OUT CLOCK
N31 ckrn ckr vdd vdd pmos_lvt l=20n nfin=2  $ clocks seven read-out flops
N32 ckrn ckr vss vss nmos_lvt l=20n nfin=2
N33 ckrp ckrn vdd vdd pmos_lvt l=20n nfin=3  $ clocks seven read-out flops
N34 ckrp ckrn vss vss nmos_lvt l=20n nfin=3

* READ-OUT REGISTER
Xo0 q ckrn ckrp o0s o0 vdd vss counter_flop
Xo1 s0 ckrn ckrp o1s o1 vdd vss counter_flop
Xo2 s1 ckrn ckrp o2s o2 vdd vss counter_flop
Xo3 s2 ckrn ckrp o3s o3 vdd vss counter_flop
Xo4 s3 ckrn ckrp o4s o4 vdd vss counter_flop
Xo5 s4 ckrn ckrp o5s o5 vdd vss counter_flop
Xo6 p ckrn ckrp o6s o6 vdd vss counter_flop
Xo7 r0 shotn shotp o7s o7 vdd vss counter_flop
Xo8 r1 shotn shotp o8s o8 vdd vss counter_flop
Xo9 r2 shotn shotp o9s o9 vdd vss counter_flop
Xo10 r3 shotn shotp o10s o10 vdd vss counter_flop

* WIRE LOAD
Cw1 qn vss {wire_c}
Cw2 r0n vss {wire_c}
Cw3 r1n vss {wire_c}
Cw4 r2n vss {wire_c}
Cw5 r3n vss {wire_c}
Cw6 wdclk vss {wire_c}
Cw7 clkn vss {wire_c}
Cw8 clkp vss {wire_c}
Cw9 enableb vss {wire_c}
Cw10 x1 vss {wire_c}
Cw11 x2 vss {wire_c}
Cw12 x3 vss {wire_c}
Cw13 shot vss {wire_c}
Cw14 shotn vss {wire_c}
Cw15 shotp vss {wire_c}
Cw16 ckrn vss {wire_c}
Cw17 ckrp vss {wire_c}

.ends counter
