.subckt kayra vdd vss ref_in clk_out b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 ckr o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 wdclk

* REFERENCE
Xrefrx ref_in ref vdd vss refrx

* OSCILLATOR
Xring p0 p1 p2 p3 p4 t0 t1 t2 t3 t4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 fl8 fl9 fl10 fl11 vdd vss ring

* CODE-LINE DRIVERS
Xbb0 vss vdd b0 bl0 BUFx2_ASAP7_75t_R
Xbb1 vss vdd b1 bl1 BUFx2_ASAP7_75t_R
Xbb2 vss vdd b2 bl2 BUFx2_ASAP7_75t_R
Xbb3 vss vdd b3 bl3 BUFx2_ASAP7_75t_R
Xbb4 vss vdd b4 bl4 BUFx2_ASAP7_75t_R
Xbb5 vss vdd b5 bl5 BUFx2_ASAP7_75t_R
Xbb6 vss vdd b6 bl6 BUFx2_ASAP7_75t_R
Xbb7 vss vdd b7 bl7 BUFx2_ASAP7_75t_R
Xbb8 vss vdd b8 bl8 BUFx2_ASAP7_75t_R
Xbb9 vss vdd b9 bl9 BUFx2_ASAP7_75t_R
Xbb10 vss vdd b10 bl10 BUFx2_ASAP7_75t_R
Xbb11 vss vdd b11 bl11 BUFx2_ASAP7_75t_R
Xbb12 vss vdd b12 bl12 BUFx2_ASAP7_75t_R
Xbb13 vss vdd b13 bl13 BUFx2_ASAP7_75t_R
Xbb14 vss vdd b14 bl14 BUFx2_ASAP7_75t_R
Xbb15 vss vdd b15 bl15 BUFx2_ASAP7_75t_R
Xbb16 vss vdd b16 bl16 BUFx2_ASAP7_75t_R
Xbb17 vss vdd b17 bl17 BUFx2_ASAP7_75t_R
Xbb18 vss vdd b18 bl18 BUFx2_ASAP7_75t_R
Xbb19 vss vdd b19 bl19 BUFx2_ASAP7_75t_R
Xbb20 vss vdd b20 bl20 BUFx2_ASAP7_75t_R
Xbb21 vss vdd b21 bl21 BUFx2_ASAP7_75t_R
Xbb22 vss vdd b22 bl22 BUFx2_ASAP7_75t_R
Xbb23 vss vdd b23 bl23 BUFx2_ASAP7_75t_R
Xbb24 vss vdd b24 bl24 BUFx2_ASAP7_75t_R
Xbb25 vss vdd b25 bl25 BUFx2_ASAP7_75t_R
Xbb26 vss vdd b26 bl26 BUFx2_ASAP7_75t_R
Xbb27 vss vdd b27 bl27 BUFx2_ASAP7_75t_R
Xbb28 vss vdd b28 bl28 BUFx2_ASAP7_75t_R
Xbb29 vss vdd b29 bl29 BUFx2_ASAP7_75t_R
Xbb30 vss vdd b30 bl30 BUFx2_ASAP7_75t_R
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
Cw_bl5 bl5 vss {wire_c}
Cw_bl6 bl6 vss {wire_c}
Cw_bl7 bl7 vss {wire_c}
Cw_bl8 bl8 vss {wire_c}
Cw_bl9 bl9 vss {wire_c}
Cw_bl10 bl10 vss {wire_c}
Cw_bl11 bl11 vss {wire_c}
Cw_bl12 bl12 vss {wire_c}
Cw_bl13 bl13 vss {wire_c}
Cw_bl14 bl14 vss {wire_c}
Cw_bl15 bl15 vss {wire_c}
Cw_bl16 bl16 vss {wire_c}
Cw_bl17 bl17 vss {wire_c}
Cw_bl18 bl18 vss {wire_c}
Cw_bl19 bl19 vss {wire_c}
Cw_bl20 bl20 vss {wire_c}
Cw_bl21 bl21 vss {wire_c}
Cw_bl22 bl22 vss {wire_c}
Cw_bl23 bl23 vss {wire_c}
Cw_bl24 bl24 vss {wire_c}
Cw_bl25 bl25 vss {wire_c}
Cw_bl26 bl26 vss {wire_c}
Cw_bl27 bl27 vss {wire_c}
Cw_bl28 bl28 vss {wire_c}
Cw_bl29 bl29 vss {wire_c}
Cw_bl30 bl30 vss {wire_c}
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
