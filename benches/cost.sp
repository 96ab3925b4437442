ring cost at one code
Vdd vdd 0 {vdd}
Xring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 vdd 0 ring
Ct0 t0 0 1.5f
Ct1 t1 0 1.5f
Ct2 t2 0 1.5f
Ct3 t3 0 1.5f
Ct4 t4 0 1.5f
.ic v(p0)=0 v(p1)=0.7 v(p2)=0 v(p3)=0.7 v(p4)=0.35
.options method=trap klu
.tran 1p 2n 0 1p uic
.control
run
meas tran ta when v(p0)=0.35 rise=2
meas tran tb when v(p0)=0.35 rise=5
let f_ghz = 3/(tb-ta)/1e9
print f_ghz
let tran_end = time[length(time)-1]
print tran_end
rusage all
.endc
.end
