.subckt kayra vdd vss ref_in clk_out b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 ckr o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 wdclk

* REFERENCE
Xrefrx ref_in ref vdd vss refrx

* OSCILLATOR
Xring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4 bl0 bl1 bl2 bl3 bl4 fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 fl8 fl9 fl10 fl11 vdd vss ring

* CODE-LINE DRIVERS
Xbb0 vss vdd b0 bl0 BUFx2_ASAP7_75t_R  $ 1 unit
Xbb1 vss vdd b1 bl1 BUFx3_ASAP7_75t_R  $ 2 units
Xbb2 vss vdd b2 bl2 BUFx6f_ASAP7_75t_R  $ 4 units
Xbb3 vss vdd b3 bl3 BUFx12_ASAP7_75t_R  $ 8 units
Xbb4 vss vdd b4 bl4 BUFx24_ASAP7_75t_R  $ 16 units
Xbf0 vss vdd f0 fl0 BUFx2_ASAP7_75t_R
Xbf1 vss vdd f1 fl1 BUFx2_ASAP7_75t_R
Xbf2 vss vdd f2 fl2 BUFx2_ASAP7_75t_R
Xbf3 vss vdd f3 fl3 BUFx2_ASAP7_75t_R
Xbf4 vss vdd f4 fl4 BUFx2_ASAP7_75t_R
Xbf5 vss vdd f5 fl5 BUFx2_ASAP7_75t_R
Xbf6 vss vdd f6 fl6 BUFx2_ASAP7_75t_R
Xbf7 vss vdd f7 fl7 BUFx2_ASAP7_75t_R
Xbf8 vss vdd f8 fl8 BUFx2_ASAP7_75t_R
Xbf9 vss vdd f9 fl9 BUFx2_ASAP7_75t_R
Xbf10 vss vdd f10 fl10 BUFx2_ASAP7_75t_R
Xbf11 vss vdd f11 fl11 BUFx2_ASAP7_75t_R

* PHASE READ-OUT
Xs0 ref p0 s0 vdd vss sampler
Xs1 ref p1 s1 vdd vss sampler
Xs2 ref p2 s2 vdd vss sampler
Xs3 ref p3 s3 vdd vss sampler
Xs4 ref p4 s4 vdd vss sampler
Xdiv2 t0 ref q p vdd vss div2
Xcounter q t0 ckr s0 s1 s2 s3 s4 p o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 wdclk vdd vss counter
Xretimer t0 ref ckr vdd vss retimer

* OUTPUT
Xoutbuf t0 clk_out vdd vss outbuf

* TAP BALANCE
* The unused taps carry the fan-out that t0 drives, so every stage sees the same tap load
Cd_t1 t1 vss 1.5f $ div2, retimer, counter one-shot and outbuf inputs on t0
Cd_t2 t2 vss 1.5f
Cd_t3 t3 vss 1.5f
Cd_t4 t4 vss 1.5f

* LOCAL WIRES
Cw_ref ref vss {wire_c}
Cw_t0 t0 vss {wire_c}
Cw_t1 t1 vss {wire_c}
Cw_t2 t2 vss {wire_c}
Cw_t3 t3 vss {wire_c}
Cw_t4 t4 vss {wire_c}
Cw_q q vss {wire_c}
Cw_p p vss {wire_c}
Cw_s0 s0 vss {wire_c}
Cw_s1 s1 vss {wire_c}
Cw_s2 s2 vss {wire_c}
Cw_s3 s3 vss {wire_c}
Cw_s4 s4 vss {wire_c}
Cw_bl0 bl0 vss {wire_c}
Cw_bl1 bl1 vss {wire_c}
Cw_bl2 bl2 vss {wire_c}
Cw_bl3 bl3 vss {wire_c}
Cw_bl4 bl4 vss {wire_c}
Cw_fl0 fl0 vss {wire_c}
Cw_fl1 fl1 vss {wire_c}
Cw_fl2 fl2 vss {wire_c}
Cw_fl3 fl3 vss {wire_c}
Cw_fl4 fl4 vss {wire_c}
Cw_fl5 fl5 vss {wire_c}
Cw_fl6 fl6 vss {wire_c}
Cw_fl7 fl7 vss {wire_c}
Cw_fl8 fl8 vss {wire_c}
Cw_fl9 fl9 vss {wire_c}
Cw_fl10 fl10 vss {wire_c}
Cw_fl11 fl11 vss {wire_c}
Cw_ckr ckr vss {wire_c}
Cw_wdclk wdclk vss {wire_c}
Cw_o0 o0 vss {wire_c}
Cw_o1 o1 vss {wire_c}
Cw_o2 o2 vss {wire_c}
Cw_o3 o3 vss {wire_c}
Cw_o4 o4 vss {wire_c}
Cw_o5 o5 vss {wire_c}
Cw_o6 o6 vss {wire_c}
Cw_o7 o7 vss {wire_c}
Cw_o8 o8 vss {wire_c}
Cw_o9 o9 vss {wire_c}
Cw_o10 o10 vss {wire_c}
.ends kayra
