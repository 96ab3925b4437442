.subckt counter q clk ckr s0 s1 s2 s3 s4 p o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 wdclk vdd vss

* Every flop is a static transmission-gate master-slave pair with clocked-inverter keepers.
* Its devices have one fin, except the output inverter where marked.

* RIPPLE COUNTER
* The master is open while the stage clock is high, so each bit toggles on the falling edge of the one below.
N1 qn q vdd vdd pmos_lvt l=20n nfin=2  $ clocks the slave of r0 on falling q
N2 qn q vss vss nmos_lvt l=20n nfin=2

* r0
N3 r0n q r0m vss nmos_lvt l=20n nfin=1
N4 r0n qn r0m vdd pmos_lvt l=20n nfin=1
N5 r0mb r0m vdd vdd pmos_lvt l=20n nfin=1
N6 r0mb r0m vss vss nmos_lvt l=20n nfin=1
N7 r0k1 r0mb vdd vdd pmos_lvt l=20n nfin=1
N8 r0m q r0k1 vdd pmos_lvt l=20n nfin=1
N9 r0m qn r0k2 vss nmos_lvt l=20n nfin=1
N10 r0k2 r0mb vss vss nmos_lvt l=20n nfin=1
N11 r0mb qn r0s vss nmos_lvt l=20n nfin=1
N12 r0mb q r0s vdd pmos_lvt l=20n nfin=1
N13 r0 r0s vdd vdd pmos_lvt l=20n nfin=2  $ drives the next stage clock, its own inverter and a read-out flop
N14 r0 r0s vss vss nmos_lvt l=20n nfin=2
N15 r0k3 r0 vdd vdd pmos_lvt l=20n nfin=1
N16 r0s qn r0k3 vdd pmos_lvt l=20n nfin=1
N17 r0s q r0k4 vss nmos_lvt l=20n nfin=1
N18 r0k4 r0 vss vss nmos_lvt l=20n nfin=1
N19 r0n r0 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N20 r0n r0 vss vss nmos_lvt l=20n nfin=2

* r1
N21 r1n r0 r1m vss nmos_lvt l=20n nfin=1
N22 r1n r0n r1m vdd pmos_lvt l=20n nfin=1
N23 r1mb r1m vdd vdd pmos_lvt l=20n nfin=1
N24 r1mb r1m vss vss nmos_lvt l=20n nfin=1
N25 r1k1 r1mb vdd vdd pmos_lvt l=20n nfin=1
N26 r1m r0 r1k1 vdd pmos_lvt l=20n nfin=1
N27 r1m r0n r1k2 vss nmos_lvt l=20n nfin=1
N28 r1k2 r1mb vss vss nmos_lvt l=20n nfin=1
N29 r1mb r0n r1s vss nmos_lvt l=20n nfin=1
N30 r1mb r0 r1s vdd pmos_lvt l=20n nfin=1
N31 r1 r1s vdd vdd pmos_lvt l=20n nfin=2  $ drives the next stage clock, its own inverter and a read-out flop
N32 r1 r1s vss vss nmos_lvt l=20n nfin=2
N33 r1k3 r1 vdd vdd pmos_lvt l=20n nfin=1
N34 r1s r0n r1k3 vdd pmos_lvt l=20n nfin=1
N35 r1s r0 r1k4 vss nmos_lvt l=20n nfin=1
N36 r1k4 r1 vss vss nmos_lvt l=20n nfin=1
N37 r1n r1 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N38 r1n r1 vss vss nmos_lvt l=20n nfin=2

* r2
N39 r2n r1 r2m vss nmos_lvt l=20n nfin=1
N40 r2n r1n r2m vdd pmos_lvt l=20n nfin=1
N41 r2mb r2m vdd vdd pmos_lvt l=20n nfin=1
N42 r2mb r2m vss vss nmos_lvt l=20n nfin=1
N43 r2k1 r2mb vdd vdd pmos_lvt l=20n nfin=1
N44 r2m r1 r2k1 vdd pmos_lvt l=20n nfin=1
N45 r2m r1n r2k2 vss nmos_lvt l=20n nfin=1
N46 r2k2 r2mb vss vss nmos_lvt l=20n nfin=1
N47 r2mb r1n r2s vss nmos_lvt l=20n nfin=1
N48 r2mb r1 r2s vdd pmos_lvt l=20n nfin=1
N49 r2 r2s vdd vdd pmos_lvt l=20n nfin=2  $ drives the next stage clock, its own inverter and a read-out flop
N50 r2 r2s vss vss nmos_lvt l=20n nfin=2
N51 r2k3 r2 vdd vdd pmos_lvt l=20n nfin=1
N52 r2s r1n r2k3 vdd pmos_lvt l=20n nfin=1
N53 r2s r1 r2k4 vss nmos_lvt l=20n nfin=1
N54 r2k4 r2 vss vss nmos_lvt l=20n nfin=1
N55 r2n r2 vdd vdd pmos_lvt l=20n nfin=2  $ feedback and complementary clock of the next stage
N56 r2n r2 vss vss nmos_lvt l=20n nfin=2

* r3
N57 r3n r2 r3m vss nmos_lvt l=20n nfin=1
N58 r3n r2n r3m vdd pmos_lvt l=20n nfin=1
N59 r3mb r3m vdd vdd pmos_lvt l=20n nfin=1
N60 r3mb r3m vss vss nmos_lvt l=20n nfin=1
N61 r3k1 r3mb vdd vdd pmos_lvt l=20n nfin=1
N62 r3m r2 r3k1 vdd pmos_lvt l=20n nfin=1
N63 r3m r2n r3k2 vss nmos_lvt l=20n nfin=1
N64 r3k2 r3mb vss vss nmos_lvt l=20n nfin=1
N65 r3mb r2n r3s vss nmos_lvt l=20n nfin=1
N66 r3mb r2 r3s vdd pmos_lvt l=20n nfin=1
N67 r3 r3s vdd vdd pmos_lvt l=20n nfin=2  $ drives the next stage clock, its own inverter and a read-out flop
N68 r3 r3s vss vss nmos_lvt l=20n nfin=2
N69 r3k3 r3 vdd vdd pmos_lvt l=20n nfin=1
N70 r3s r2n r3k3 vdd pmos_lvt l=20n nfin=1
N71 r3s r2 r3k4 vss nmos_lvt l=20n nfin=1
N72 r3k4 r3 vss vss nmos_lvt l=20n nfin=1
N73 r3n r3 vdd vdd pmos_lvt l=20n nfin=1  $ feedback and watchdog buffer only
N74 r3n r3 vss vss nmos_lvt l=20n nfin=1

* WATCHDOG CLOCK
N75 wdclk r3n vdd vdd pmos_lvt l=20n nfin=2  $ drives the watchdog flop in the logic
N76 wdclk r3n vss vss nmos_lvt l=20n nfin=2

* ARMING
* ckr is sampled on rising clk, half a period after it rises, so the falling clk edge that launched ckr can never fire the one-shot.
* The window f1 and not f3 spans two clk periods, and q is high at exactly one of its two falling clk edges.
N77 clkn clk vdd vdd pmos_lvt l=20n nfin=1
N78 clkn clk vss vss nmos_lvt l=20n nfin=1
N79 clkp clkn vdd vdd pmos_lvt l=20n nfin=2  $ clocks three flops
N80 clkp clkn vss vss nmos_lvt l=20n nfin=2

N81 ckr clkn f1m vss nmos_lvt l=20n nfin=1
N82 ckr clkp f1m vdd pmos_lvt l=20n nfin=1
N83 f1mb f1m vdd vdd pmos_lvt l=20n nfin=1
N84 f1mb f1m vss vss nmos_lvt l=20n nfin=1
N85 f1k1 f1mb vdd vdd pmos_lvt l=20n nfin=1
N86 f1m clkn f1k1 vdd pmos_lvt l=20n nfin=1
N87 f1m clkp f1k2 vss nmos_lvt l=20n nfin=1
N88 f1k2 f1mb vss vss nmos_lvt l=20n nfin=1
N89 f1mb clkp f1s vss nmos_lvt l=20n nfin=1
N90 f1mb clkn f1s vdd pmos_lvt l=20n nfin=1
N91 f1 f1s vdd vdd pmos_lvt l=20n nfin=1
N92 f1 f1s vss vss nmos_lvt l=20n nfin=1
N93 f1k3 f1 vdd vdd pmos_lvt l=20n nfin=1
N94 f1s clkp f1k3 vdd pmos_lvt l=20n nfin=1
N95 f1s clkn f1k4 vss nmos_lvt l=20n nfin=1
N96 f1k4 f1 vss vss nmos_lvt l=20n nfin=1

N97 f1 clkn f2m vss nmos_lvt l=20n nfin=1
N98 f1 clkp f2m vdd pmos_lvt l=20n nfin=1
N99 f2mb f2m vdd vdd pmos_lvt l=20n nfin=1
N100 f2mb f2m vss vss nmos_lvt l=20n nfin=1
N101 f2k1 f2mb vdd vdd pmos_lvt l=20n nfin=1
N102 f2m clkn f2k1 vdd pmos_lvt l=20n nfin=1
N103 f2m clkp f2k2 vss nmos_lvt l=20n nfin=1
N104 f2k2 f2mb vss vss nmos_lvt l=20n nfin=1
N105 f2mb clkp f2s vss nmos_lvt l=20n nfin=1
N106 f2mb clkn f2s vdd pmos_lvt l=20n nfin=1
N107 f2 f2s vdd vdd pmos_lvt l=20n nfin=1
N108 f2 f2s vss vss nmos_lvt l=20n nfin=1
N109 f2k3 f2 vdd vdd pmos_lvt l=20n nfin=1
N110 f2s clkp f2k3 vdd pmos_lvt l=20n nfin=1
N111 f2s clkn f2k4 vss nmos_lvt l=20n nfin=1
N112 f2k4 f2 vss vss nmos_lvt l=20n nfin=1

N113 f2 clkn f3m vss nmos_lvt l=20n nfin=1
N114 f2 clkp f3m vdd pmos_lvt l=20n nfin=1
N115 f3mb f3m vdd vdd pmos_lvt l=20n nfin=1
N116 f3mb f3m vss vss nmos_lvt l=20n nfin=1
N117 f3k1 f3mb vdd vdd pmos_lvt l=20n nfin=1
N118 f3m clkn f3k1 vdd pmos_lvt l=20n nfin=1
N119 f3m clkp f3k2 vss nmos_lvt l=20n nfin=1
N120 f3k2 f3mb vss vss nmos_lvt l=20n nfin=1
N121 f3mb clkp f3s vss nmos_lvt l=20n nfin=1
N122 f3mb clkn f3s vdd pmos_lvt l=20n nfin=1
N123 f3 f3s vdd vdd pmos_lvt l=20n nfin=1
N124 f3 f3s vss vss nmos_lvt l=20n nfin=1
N125 f3k3 f3 vdd vdd pmos_lvt l=20n nfin=1
N126 f3s clkp f3k3 vdd pmos_lvt l=20n nfin=1
N127 f3s clkn f3k4 vss nmos_lvt l=20n nfin=1
N128 f3k4 f3 vss vss nmos_lvt l=20n nfin=1

* ONE-SHOT CLOCK
* The gate takes clk itself rather than clkp to avoid a runt pulse when q rises after a rising clk edge.

* nand of f1, not f3 and q
N129 enableb f1 vdd vdd pmos_lvt l=20n nfin=1
N130 enableb f3s vdd vdd pmos_lvt l=20n nfin=1
N131 enableb q vdd vdd pmos_lvt l=20n nfin=1
N132 enableb f1 x1 vss nmos_lvt l=20n nfin=2  $ three-high stack
N133 x1 f3s x2 vss nmos_lvt l=20n nfin=2
N134 x2 q vss vss nmos_lvt l=20n nfin=2

* nor of clk and enableb
N135 x3 clk vdd vdd pmos_lvt l=20n nfin=2  $ two-high stack for the rising one-shot edge
N136 shot enableb x3 vdd pmos_lvt l=20n nfin=2
N137 shot clk vss vss nmos_lvt l=20n nfin=1
N138 shot enableb vss vss nmos_lvt l=20n nfin=1

N139 shotn shot vdd vdd pmos_lvt l=20n nfin=1
N140 shotn shot vss vss nmos_lvt l=20n nfin=1
N141 shotp shotn vdd vdd pmos_lvt l=20n nfin=2  $ clocks four read-out flops
N142 shotp shotn vss vss nmos_lvt l=20n nfin=2

* READ-OUT CLOCK
N143 ckrn ckr vdd vdd pmos_lvt l=20n nfin=2  $ clocks seven read-out flops
N144 ckrn ckr vss vss nmos_lvt l=20n nfin=2
N145 ckrp ckrn vdd vdd pmos_lvt l=20n nfin=3  $ clocks seven read-out flops
N146 ckrp ckrn vss vss nmos_lvt l=20n nfin=3

* READ-OUT REGISTER

* o0
N147 q ckrn o0m vss nmos_lvt l=20n nfin=1
N148 q ckrp o0m vdd pmos_lvt l=20n nfin=1
N149 o0mb o0m vdd vdd pmos_lvt l=20n nfin=1
N150 o0mb o0m vss vss nmos_lvt l=20n nfin=1
N151 o0k1 o0mb vdd vdd pmos_lvt l=20n nfin=1
N152 o0m ckrn o0k1 vdd pmos_lvt l=20n nfin=1
N153 o0m ckrp o0k2 vss nmos_lvt l=20n nfin=1
N154 o0k2 o0mb vss vss nmos_lvt l=20n nfin=1
N155 o0mb ckrp o0s vss nmos_lvt l=20n nfin=1
N156 o0mb ckrn o0s vdd pmos_lvt l=20n nfin=1
N157 o0 o0s vdd vdd pmos_lvt l=20n nfin=1
N158 o0 o0s vss vss nmos_lvt l=20n nfin=1
N159 o0k3 o0 vdd vdd pmos_lvt l=20n nfin=1
N160 o0s ckrp o0k3 vdd pmos_lvt l=20n nfin=1
N161 o0s ckrn o0k4 vss nmos_lvt l=20n nfin=1
N162 o0k4 o0 vss vss nmos_lvt l=20n nfin=1

* o1
N163 s0 ckrn o1m vss nmos_lvt l=20n nfin=1
N164 s0 ckrp o1m vdd pmos_lvt l=20n nfin=1
N165 o1mb o1m vdd vdd pmos_lvt l=20n nfin=1
N166 o1mb o1m vss vss nmos_lvt l=20n nfin=1
N167 o1k1 o1mb vdd vdd pmos_lvt l=20n nfin=1
N168 o1m ckrn o1k1 vdd pmos_lvt l=20n nfin=1
N169 o1m ckrp o1k2 vss nmos_lvt l=20n nfin=1
N170 o1k2 o1mb vss vss nmos_lvt l=20n nfin=1
N171 o1mb ckrp o1s vss nmos_lvt l=20n nfin=1
N172 o1mb ckrn o1s vdd pmos_lvt l=20n nfin=1
N173 o1 o1s vdd vdd pmos_lvt l=20n nfin=1
N174 o1 o1s vss vss nmos_lvt l=20n nfin=1
N175 o1k3 o1 vdd vdd pmos_lvt l=20n nfin=1
N176 o1s ckrp o1k3 vdd pmos_lvt l=20n nfin=1
N177 o1s ckrn o1k4 vss nmos_lvt l=20n nfin=1
N178 o1k4 o1 vss vss nmos_lvt l=20n nfin=1

* o2
N179 s1 ckrn o2m vss nmos_lvt l=20n nfin=1
N180 s1 ckrp o2m vdd pmos_lvt l=20n nfin=1
N181 o2mb o2m vdd vdd pmos_lvt l=20n nfin=1
N182 o2mb o2m vss vss nmos_lvt l=20n nfin=1
N183 o2k1 o2mb vdd vdd pmos_lvt l=20n nfin=1
N184 o2m ckrn o2k1 vdd pmos_lvt l=20n nfin=1
N185 o2m ckrp o2k2 vss nmos_lvt l=20n nfin=1
N186 o2k2 o2mb vss vss nmos_lvt l=20n nfin=1
N187 o2mb ckrp o2s vss nmos_lvt l=20n nfin=1
N188 o2mb ckrn o2s vdd pmos_lvt l=20n nfin=1
N189 o2 o2s vdd vdd pmos_lvt l=20n nfin=1
N190 o2 o2s vss vss nmos_lvt l=20n nfin=1
N191 o2k3 o2 vdd vdd pmos_lvt l=20n nfin=1
N192 o2s ckrp o2k3 vdd pmos_lvt l=20n nfin=1
N193 o2s ckrn o2k4 vss nmos_lvt l=20n nfin=1
N194 o2k4 o2 vss vss nmos_lvt l=20n nfin=1

* o3
N195 s2 ckrn o3m vss nmos_lvt l=20n nfin=1
N196 s2 ckrp o3m vdd pmos_lvt l=20n nfin=1
N197 o3mb o3m vdd vdd pmos_lvt l=20n nfin=1
N198 o3mb o3m vss vss nmos_lvt l=20n nfin=1
N199 o3k1 o3mb vdd vdd pmos_lvt l=20n nfin=1
N200 o3m ckrn o3k1 vdd pmos_lvt l=20n nfin=1
N201 o3m ckrp o3k2 vss nmos_lvt l=20n nfin=1
N202 o3k2 o3mb vss vss nmos_lvt l=20n nfin=1
N203 o3mb ckrp o3s vss nmos_lvt l=20n nfin=1
N204 o3mb ckrn o3s vdd pmos_lvt l=20n nfin=1
N205 o3 o3s vdd vdd pmos_lvt l=20n nfin=1
N206 o3 o3s vss vss nmos_lvt l=20n nfin=1
N207 o3k3 o3 vdd vdd pmos_lvt l=20n nfin=1
N208 o3s ckrp o3k3 vdd pmos_lvt l=20n nfin=1
N209 o3s ckrn o3k4 vss nmos_lvt l=20n nfin=1
N210 o3k4 o3 vss vss nmos_lvt l=20n nfin=1

* o4
N211 s3 ckrn o4m vss nmos_lvt l=20n nfin=1
N212 s3 ckrp o4m vdd pmos_lvt l=20n nfin=1
N213 o4mb o4m vdd vdd pmos_lvt l=20n nfin=1
N214 o4mb o4m vss vss nmos_lvt l=20n nfin=1
N215 o4k1 o4mb vdd vdd pmos_lvt l=20n nfin=1
N216 o4m ckrn o4k1 vdd pmos_lvt l=20n nfin=1
N217 o4m ckrp o4k2 vss nmos_lvt l=20n nfin=1
N218 o4k2 o4mb vss vss nmos_lvt l=20n nfin=1
N219 o4mb ckrp o4s vss nmos_lvt l=20n nfin=1
N220 o4mb ckrn o4s vdd pmos_lvt l=20n nfin=1
N221 o4 o4s vdd vdd pmos_lvt l=20n nfin=1
N222 o4 o4s vss vss nmos_lvt l=20n nfin=1
N223 o4k3 o4 vdd vdd pmos_lvt l=20n nfin=1
N224 o4s ckrp o4k3 vdd pmos_lvt l=20n nfin=1
N225 o4s ckrn o4k4 vss nmos_lvt l=20n nfin=1
N226 o4k4 o4 vss vss nmos_lvt l=20n nfin=1

* o5
N227 s4 ckrn o5m vss nmos_lvt l=20n nfin=1
N228 s4 ckrp o5m vdd pmos_lvt l=20n nfin=1
N229 o5mb o5m vdd vdd pmos_lvt l=20n nfin=1
N230 o5mb o5m vss vss nmos_lvt l=20n nfin=1
N231 o5k1 o5mb vdd vdd pmos_lvt l=20n nfin=1
N232 o5m ckrn o5k1 vdd pmos_lvt l=20n nfin=1
N233 o5m ckrp o5k2 vss nmos_lvt l=20n nfin=1
N234 o5k2 o5mb vss vss nmos_lvt l=20n nfin=1
N235 o5mb ckrp o5s vss nmos_lvt l=20n nfin=1
N236 o5mb ckrn o5s vdd pmos_lvt l=20n nfin=1
N237 o5 o5s vdd vdd pmos_lvt l=20n nfin=1
N238 o5 o5s vss vss nmos_lvt l=20n nfin=1
N239 o5k3 o5 vdd vdd pmos_lvt l=20n nfin=1
N240 o5s ckrp o5k3 vdd pmos_lvt l=20n nfin=1
N241 o5s ckrn o5k4 vss nmos_lvt l=20n nfin=1
N242 o5k4 o5 vss vss nmos_lvt l=20n nfin=1

* o6
N243 p ckrn o6m vss nmos_lvt l=20n nfin=1
N244 p ckrp o6m vdd pmos_lvt l=20n nfin=1
N245 o6mb o6m vdd vdd pmos_lvt l=20n nfin=1
N246 o6mb o6m vss vss nmos_lvt l=20n nfin=1
N247 o6k1 o6mb vdd vdd pmos_lvt l=20n nfin=1
N248 o6m ckrn o6k1 vdd pmos_lvt l=20n nfin=1
N249 o6m ckrp o6k2 vss nmos_lvt l=20n nfin=1
N250 o6k2 o6mb vss vss nmos_lvt l=20n nfin=1
N251 o6mb ckrp o6s vss nmos_lvt l=20n nfin=1
N252 o6mb ckrn o6s vdd pmos_lvt l=20n nfin=1
N253 o6 o6s vdd vdd pmos_lvt l=20n nfin=1
N254 o6 o6s vss vss nmos_lvt l=20n nfin=1
N255 o6k3 o6 vdd vdd pmos_lvt l=20n nfin=1
N256 o6s ckrp o6k3 vdd pmos_lvt l=20n nfin=1
N257 o6s ckrn o6k4 vss nmos_lvt l=20n nfin=1
N258 o6k4 o6 vss vss nmos_lvt l=20n nfin=1

* o7
N259 r0 shotn o7m vss nmos_lvt l=20n nfin=1
N260 r0 shotp o7m vdd pmos_lvt l=20n nfin=1
N261 o7mb o7m vdd vdd pmos_lvt l=20n nfin=1
N262 o7mb o7m vss vss nmos_lvt l=20n nfin=1
N263 o7k1 o7mb vdd vdd pmos_lvt l=20n nfin=1
N264 o7m shotn o7k1 vdd pmos_lvt l=20n nfin=1
N265 o7m shotp o7k2 vss nmos_lvt l=20n nfin=1
N266 o7k2 o7mb vss vss nmos_lvt l=20n nfin=1
N267 o7mb shotp o7s vss nmos_lvt l=20n nfin=1
N268 o7mb shotn o7s vdd pmos_lvt l=20n nfin=1
N269 o7 o7s vdd vdd pmos_lvt l=20n nfin=1
N270 o7 o7s vss vss nmos_lvt l=20n nfin=1
N271 o7k3 o7 vdd vdd pmos_lvt l=20n nfin=1
N272 o7s shotp o7k3 vdd pmos_lvt l=20n nfin=1
N273 o7s shotn o7k4 vss nmos_lvt l=20n nfin=1
N274 o7k4 o7 vss vss nmos_lvt l=20n nfin=1

* o8
N275 r1 shotn o8m vss nmos_lvt l=20n nfin=1
N276 r1 shotp o8m vdd pmos_lvt l=20n nfin=1
N277 o8mb o8m vdd vdd pmos_lvt l=20n nfin=1
N278 o8mb o8m vss vss nmos_lvt l=20n nfin=1
N279 o8k1 o8mb vdd vdd pmos_lvt l=20n nfin=1
N280 o8m shotn o8k1 vdd pmos_lvt l=20n nfin=1
N281 o8m shotp o8k2 vss nmos_lvt l=20n nfin=1
N282 o8k2 o8mb vss vss nmos_lvt l=20n nfin=1
N283 o8mb shotp o8s vss nmos_lvt l=20n nfin=1
N284 o8mb shotn o8s vdd pmos_lvt l=20n nfin=1
N285 o8 o8s vdd vdd pmos_lvt l=20n nfin=1
N286 o8 o8s vss vss nmos_lvt l=20n nfin=1
N287 o8k3 o8 vdd vdd pmos_lvt l=20n nfin=1
N288 o8s shotp o8k3 vdd pmos_lvt l=20n nfin=1
N289 o8s shotn o8k4 vss nmos_lvt l=20n nfin=1
N290 o8k4 o8 vss vss nmos_lvt l=20n nfin=1

* o9
N291 r2 shotn o9m vss nmos_lvt l=20n nfin=1
N292 r2 shotp o9m vdd pmos_lvt l=20n nfin=1
N293 o9mb o9m vdd vdd pmos_lvt l=20n nfin=1
N294 o9mb o9m vss vss nmos_lvt l=20n nfin=1
N295 o9k1 o9mb vdd vdd pmos_lvt l=20n nfin=1
N296 o9m shotn o9k1 vdd pmos_lvt l=20n nfin=1
N297 o9m shotp o9k2 vss nmos_lvt l=20n nfin=1
N298 o9k2 o9mb vss vss nmos_lvt l=20n nfin=1
N299 o9mb shotp o9s vss nmos_lvt l=20n nfin=1
N300 o9mb shotn o9s vdd pmos_lvt l=20n nfin=1
N301 o9 o9s vdd vdd pmos_lvt l=20n nfin=1
N302 o9 o9s vss vss nmos_lvt l=20n nfin=1
N303 o9k3 o9 vdd vdd pmos_lvt l=20n nfin=1
N304 o9s shotp o9k3 vdd pmos_lvt l=20n nfin=1
N305 o9s shotn o9k4 vss nmos_lvt l=20n nfin=1
N306 o9k4 o9 vss vss nmos_lvt l=20n nfin=1

* o10
N307 r3 shotn o10m vss nmos_lvt l=20n nfin=1
N308 r3 shotp o10m vdd pmos_lvt l=20n nfin=1
N309 o10mb o10m vdd vdd pmos_lvt l=20n nfin=1
N310 o10mb o10m vss vss nmos_lvt l=20n nfin=1
N311 o10k1 o10mb vdd vdd pmos_lvt l=20n nfin=1
N312 o10m shotn o10k1 vdd pmos_lvt l=20n nfin=1
N313 o10m shotp o10k2 vss nmos_lvt l=20n nfin=1
N314 o10k2 o10mb vss vss nmos_lvt l=20n nfin=1
N315 o10mb shotp o10s vss nmos_lvt l=20n nfin=1
N316 o10mb shotn o10s vdd pmos_lvt l=20n nfin=1
N317 o10 o10s vdd vdd pmos_lvt l=20n nfin=1
N318 o10 o10s vss vss nmos_lvt l=20n nfin=1
N319 o10k3 o10 vdd vdd pmos_lvt l=20n nfin=1
N320 o10s shotp o10k3 vdd pmos_lvt l=20n nfin=1
N321 o10s shotn o10k4 vss nmos_lvt l=20n nfin=1
N322 o10k4 o10 vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw1 qn vss {wire_c}
Cw2 r0m vss {wire_c}
Cw3 r0mb vss {wire_c}
Cw4 r0k1 vss {wire_c}
Cw5 r0k2 vss {wire_c}
Cw6 r0s vss {wire_c}
Cw7 r0k3 vss {wire_c}
Cw8 r0k4 vss {wire_c}
Cw9 r0 vss {wire_c}
Cw10 r0n vss {wire_c}
Cw11 r1m vss {wire_c}
Cw12 r1mb vss {wire_c}
Cw13 r1k1 vss {wire_c}
Cw14 r1k2 vss {wire_c}
Cw15 r1s vss {wire_c}
Cw16 r1k3 vss {wire_c}
Cw17 r1k4 vss {wire_c}
Cw18 r1 vss {wire_c}
Cw19 r1n vss {wire_c}
Cw20 r2m vss {wire_c}
Cw21 r2mb vss {wire_c}
Cw22 r2k1 vss {wire_c}
Cw23 r2k2 vss {wire_c}
Cw24 r2s vss {wire_c}
Cw25 r2k3 vss {wire_c}
Cw26 r2k4 vss {wire_c}
Cw27 r2 vss {wire_c}
Cw28 r2n vss {wire_c}
Cw29 r3m vss {wire_c}
Cw30 r3mb vss {wire_c}
Cw31 r3k1 vss {wire_c}
Cw32 r3k2 vss {wire_c}
Cw33 r3s vss {wire_c}
Cw34 r3k3 vss {wire_c}
Cw35 r3k4 vss {wire_c}
Cw36 r3 vss {wire_c}
Cw37 r3n vss {wire_c}
Cw38 wdclk vss {wire_c}
Cw39 clkn vss {wire_c}
Cw40 clkp vss {wire_c}
Cw41 f1m vss {wire_c}
Cw42 f1mb vss {wire_c}
Cw43 f1k1 vss {wire_c}
Cw44 f1k2 vss {wire_c}
Cw45 f1s vss {wire_c}
Cw46 f1k3 vss {wire_c}
Cw47 f1k4 vss {wire_c}
Cw48 f1 vss {wire_c}
Cw49 f2m vss {wire_c}
Cw50 f2mb vss {wire_c}
Cw51 f2k1 vss {wire_c}
Cw52 f2k2 vss {wire_c}
Cw53 f2s vss {wire_c}
Cw54 f2k3 vss {wire_c}
Cw55 f2k4 vss {wire_c}
Cw56 f2 vss {wire_c}
Cw57 f3m vss {wire_c}
Cw58 f3mb vss {wire_c}
Cw59 f3k1 vss {wire_c}
Cw60 f3k2 vss {wire_c}
Cw61 f3s vss {wire_c}
Cw62 f3k3 vss {wire_c}
Cw63 f3k4 vss {wire_c}
Cw64 f3 vss {wire_c}
Cw65 enableb vss {wire_c}
Cw66 x1 vss {wire_c}
Cw67 x2 vss {wire_c}
Cw68 x3 vss {wire_c}
Cw69 shot vss {wire_c}
Cw70 shotn vss {wire_c}
Cw71 shotp vss {wire_c}
Cw72 ckrn vss {wire_c}
Cw73 ckrp vss {wire_c}
Cw74 o0m vss {wire_c}
Cw75 o0mb vss {wire_c}
Cw76 o0k1 vss {wire_c}
Cw77 o0k2 vss {wire_c}
Cw78 o0s vss {wire_c}
Cw79 o0k3 vss {wire_c}
Cw80 o0k4 vss {wire_c}
Cw81 o0 vss {wire_c}
Cw82 o1m vss {wire_c}
Cw83 o1mb vss {wire_c}
Cw84 o1k1 vss {wire_c}
Cw85 o1k2 vss {wire_c}
Cw86 o1s vss {wire_c}
Cw87 o1k3 vss {wire_c}
Cw88 o1k4 vss {wire_c}
Cw89 o1 vss {wire_c}
Cw90 o2m vss {wire_c}
Cw91 o2mb vss {wire_c}
Cw92 o2k1 vss {wire_c}
Cw93 o2k2 vss {wire_c}
Cw94 o2s vss {wire_c}
Cw95 o2k3 vss {wire_c}
Cw96 o2k4 vss {wire_c}
Cw97 o2 vss {wire_c}
Cw98 o3m vss {wire_c}
Cw99 o3mb vss {wire_c}
Cw100 o3k1 vss {wire_c}
Cw101 o3k2 vss {wire_c}
Cw102 o3s vss {wire_c}
Cw103 o3k3 vss {wire_c}
Cw104 o3k4 vss {wire_c}
Cw105 o3 vss {wire_c}
Cw106 o4m vss {wire_c}
Cw107 o4mb vss {wire_c}
Cw108 o4k1 vss {wire_c}
Cw109 o4k2 vss {wire_c}
Cw110 o4s vss {wire_c}
Cw111 o4k3 vss {wire_c}
Cw112 o4k4 vss {wire_c}
Cw113 o4 vss {wire_c}
Cw114 o5m vss {wire_c}
Cw115 o5mb vss {wire_c}
Cw116 o5k1 vss {wire_c}
Cw117 o5k2 vss {wire_c}
Cw118 o5s vss {wire_c}
Cw119 o5k3 vss {wire_c}
Cw120 o5k4 vss {wire_c}
Cw121 o5 vss {wire_c}
Cw122 o6m vss {wire_c}
Cw123 o6mb vss {wire_c}
Cw124 o6k1 vss {wire_c}
Cw125 o6k2 vss {wire_c}
Cw126 o6s vss {wire_c}
Cw127 o6k3 vss {wire_c}
Cw128 o6k4 vss {wire_c}
Cw129 o6 vss {wire_c}
Cw130 o7m vss {wire_c}
Cw131 o7mb vss {wire_c}
Cw132 o7k1 vss {wire_c}
Cw133 o7k2 vss {wire_c}
Cw134 o7s vss {wire_c}
Cw135 o7k3 vss {wire_c}
Cw136 o7k4 vss {wire_c}
Cw137 o7 vss {wire_c}
Cw138 o8m vss {wire_c}
Cw139 o8mb vss {wire_c}
Cw140 o8k1 vss {wire_c}
Cw141 o8k2 vss {wire_c}
Cw142 o8s vss {wire_c}
Cw143 o8k3 vss {wire_c}
Cw144 o8k4 vss {wire_c}
Cw145 o8 vss {wire_c}
Cw146 o9m vss {wire_c}
Cw147 o9mb vss {wire_c}
Cw148 o9k1 vss {wire_c}
Cw149 o9k2 vss {wire_c}
Cw150 o9s vss {wire_c}
Cw151 o9k3 vss {wire_c}
Cw152 o9k4 vss {wire_c}
Cw153 o9 vss {wire_c}
Cw154 o10m vss {wire_c}
Cw155 o10mb vss {wire_c}
Cw156 o10k1 vss {wire_c}
Cw157 o10k2 vss {wire_c}
Cw158 o10s vss {wire_c}
Cw159 o10k3 vss {wire_c}
Cw160 o10k4 vss {wire_c}
Cw161 o10 vss {wire_c}

.ends counter
