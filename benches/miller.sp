Lednam Miller loops, each opened alone
.include core_probed.spice
.include fixture.spice
.param range_h=1 cload=100p

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* inputs idle at 0.9 V through 100 ohm
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rsp inp_s inp 100
Rsn inn_s inn 100

* line load: 100 ohm (range H) or 600 ohm (range L) and cload per output
Rl outp outn {range_h*100 + (1-range_h)*600}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Tian probes from each stage node (driven) to the inner plate of its
* Miller capacitor (feeding back). C3x, the range L capacitor at o3,
* belongs to the C3 loop, so both of its probes open together.
Vc1p o1p m1p dc 0 ac 0
Vc1n o1n m1n dc 0 ac 0
Ic1p 0 o1p dc 0 ac 0
Ic1n 0 o1n dc 0 ac 0
Vc2p o2p m2p dc 0 ac 0
Vc2n o2n m2n dc 0 ac 0
Ic2p 0 o2p dc 0 ac 0
Ic2n 0 o2n dc 0 ac 0
Vc3p c3p m3p dc 0 ac 0
Vc3n c3n m3n dc 0 ac 0
Ic3p 0 c3p dc 0 ac 0
Ic3n 0 c3n dc 0 ac 0
Vc3xp o3p mx3p dc 0 ac 0
Vc3xn o3n mx3n dc 0 ac 0
Ic3xp 0 o3p dc 0 ac 0
Ic3xn 0 o3n dc 0 ac 0

* as the wrapper: Rf, the Miller network and the CMFB sense on the outputs
Xdut inp inn outp outn outp outn outp outn o1p o1n o2p o2n c3p c3n o3p o3n
+ m1p m1n m2p m2n m3p m3n mx3p mx3n mode ibias vdd vddo 0 lednam_core_probed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Gear integration lets the start-up transient take 1 us steps: with the
* trapezoidal rule the fast nodes would still ring at the end.
option method=gear
optran 0 0 0 1u 100u 0
op
wrdata op.txt v(outp) v(outn)

* C1, differential
alter @vc1p[acmag] = 1
alter @vc1n[acmag] = 1
alter @vc1n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_v_c1.txt v(o1p) v(o1n) i(vc1p) i(vc1n)
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @vc1n[acphase] = 0
alter @ic1p[acmag] = 1
alter @ic1n[acmag] = 1
alter @ic1n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_i_c1.txt v(o1p) v(o1n) i(vc1p) i(vc1n)
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter @ic1n[acphase] = 0

* C1, common mode
alter @vc1p[acmag] = 1
alter @vc1n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_v_c1.txt v(o1p) v(o1n) i(vc1p) i(vc1n)
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @ic1p[acmag] = 1
alter @ic1n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_i_c1.txt v(o1p) v(o1n) i(vc1p) i(vc1n)
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0

* C2, differential
alter @vc2p[acmag] = 1
alter @vc2n[acmag] = 1
alter @vc2n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_v_c2.txt v(o2p) v(o2n) i(vc2p) i(vc2n)
alter @vc2p[acmag] = 0
alter @vc2n[acmag] = 0
alter @vc2n[acphase] = 0
alter @ic2p[acmag] = 1
alter @ic2n[acmag] = 1
alter @ic2n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_i_c2.txt v(o2p) v(o2n) i(vc2p) i(vc2n)
alter @ic2p[acmag] = 0
alter @ic2n[acmag] = 0
alter @ic2n[acphase] = 0

* C2, common mode
alter @vc2p[acmag] = 1
alter @vc2n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_v_c2.txt v(o2p) v(o2n) i(vc2p) i(vc2n)
alter @vc2p[acmag] = 0
alter @vc2n[acmag] = 0
alter @ic2p[acmag] = 1
alter @ic2n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_i_c2.txt v(o2p) v(o2n) i(vc2p) i(vc2n)
alter @ic2p[acmag] = 0
alter @ic2n[acmag] = 0

* C3, with C3x, differential
alter @vc3p[acmag] = 1
alter @vc3n[acmag] = 1
alter @vc3n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_v_c3.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @vc3p[acmag] = 0
alter @vc3n[acmag] = 0
alter @vc3n[acphase] = 0
alter @vc3xp[acmag] = 1
alter @vc3xn[acmag] = 1
alter @vc3xn[acphase] = 180
ac dec 40 1k 1g
wrdata dm_v_c3x.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @vc3xp[acmag] = 0
alter @vc3xn[acmag] = 0
alter @vc3xn[acphase] = 0
alter @ic3p[acmag] = 1
alter @ic3n[acmag] = 1
alter @ic3n[acphase] = 180
ac dec 40 1k 1g
wrdata dm_i_c3.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @ic3p[acmag] = 0
alter @ic3n[acmag] = 0
alter @ic3n[acphase] = 0
alter @ic3xp[acmag] = 1
alter @ic3xn[acmag] = 1
alter @ic3xn[acphase] = 180
ac dec 40 1k 1g
wrdata dm_i_c3x.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @ic3xp[acmag] = 0
alter @ic3xn[acmag] = 0
alter @ic3xn[acphase] = 0

* C3, with C3x, common mode
alter @vc3p[acmag] = 1
alter @vc3n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_v_c3.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @vc3p[acmag] = 0
alter @vc3n[acmag] = 0
alter @vc3xp[acmag] = 1
alter @vc3xn[acmag] = 1
ac dec 40 1k 1g
wrdata cm_v_c3x.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @vc3xp[acmag] = 0
alter @vc3xn[acmag] = 0
alter @ic3p[acmag] = 1
alter @ic3n[acmag] = 1
ac dec 40 1k 1g
wrdata cm_i_c3.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @ic3p[acmag] = 0
alter @ic3n[acmag] = 0
alter @ic3xp[acmag] = 1
alter @ic3xn[acmag] = 1
ac dec 40 1k 1g
wrdata cm_i_c3x.txt v(c3p) v(c3n) v(o3p) v(o3n) i(vc3p) i(vc3n) i(vc3xp) i(vc3xn)
alter @ic3xp[acmag] = 0
alter @ic3xn[acmag] = 0
.endc
.end
