Lednam exact poles: the whole driver with its outer loop opened at Rf for AC
.include core_probed.spice
.include fixture.spice

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* inputs idle at 0.9 V through 100 ohm
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rsp inp_s inp 100
Rsn inn_s inn 100

* the range's load, 100 pF per output
Rl outp outn {range_h*100 + (1-range_h)*600}
Clp outp 0 100p
Cln outn 0 100p

* Tian probes at the far end of Rf: the voltage source runs from the
* output (driven) to Rf (feeding back), so Rf's current is still drawn
* from the output and the DC point is the closed loop's
Vprp outp rfp dc 0 ac 0
Vprn outn rfn dc 0 ac 0
Iprp 0 outp dc 0 ac 0
Iprn 0 outn dc 0 ac 0

* as the wrapper: fbp and fbn on the outputs, the Miller network's inner
* plates on o1, o2, c3 and o3, so every inner loop stays closed
Xdut inp inn outp outn outp outn rfp rfn o1p o1n o2p o2n c3p c3n o3p o3n
+ o1p o1n o2p o2n c3p c3n o3p o3n mode ibias vdd vddo 0 lednam_core_probed

.control
set num_threads=1
optran 0 0 0 100n 100u 0
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(inp_s) v(inn_s)

* differential: voltage then current injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1k 1g
let v1p = v(outp)
let v1n = v(outn)
let i1p = i(vprp)
let i1n = i(vprn)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 1k 1g
let v1p = ac1.v1p
let v1n = ac1.v1n
let i1p = ac1.i1p
let i1n = ac1.i1n
let v2p = v(outp)
let v2n = v(outn)
let i2p = i(vprp)
let i2n = i(vprn)
wrdata loop_dm.txt v1p v1n i1p i1n v2p v2n i2p i2n
.endc
.end
