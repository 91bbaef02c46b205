Lednam loop gain, differential and common mode
.include ../circuit/lednam.spice
.param range_h=1 cload=100p kick_n=-200u

* supplies and bench sources
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rsp inp_s inp 100
Rsn inn_s inn 100
Ib vdd ibias 10u
Rib vdd ibias 10meg
Cib vdd ibias 1p
Vmode mode_s 0 {range_h*vdd}
Rmode mode_s mode 1k

* line load: 100 ohm (range H) or 600 ohm (range L) and cload per output
Rl outp outn {range_h*100 + (1-range_h)*600}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Tian probes between the output-stage drains and the Miller, feedback
* and sense side, and a 4 pC kick at 1 us for the transient
Vprp outp fbp dc 0 ac 0
Vprn outn fbn dc 0 ac 0
Iprp 0 outp dc 0 ac 0 pulse(0 200u 1u 1n 1n 20n 1)
Iprn 0 outn dc 0 ac 0 pulse(0 {kick_n} 1u 1n 1n 20n 1)

Xdut inp inn outp outn fbp fbn mode ibias vdd vddo 0 lednam_core

.control
set num_threads=1
optran 0 0 0 100n 100u 0
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(outp) v(outn)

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

* common mode: both probes in phase
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @iprn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1k 1g
let v1p = v(outp)
let v1n = v(outn)
let i1p = i(vprp)
let i1n = i(vprn)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 40 1k 1g
let v1p = ac3.v1p
let v1n = ac3.v1n
let i1p = ac3.i1p
let i1n = ac3.i1n
let v2p = v(outp)
let v2n = v(outn)
let i2p = i(vprp)
let i2n = i(vprn)
wrdata loop_cm.txt v1p v1n i1p i1n v2p v2n i2p i2n

* kicks: antiphase, then in phase
save v(outp) v(outn)
tran 1n 4u 0 1n
wrdata kick_dm.txt v(outp) v(outn)
alterparam kick_n=200u
reset
tran 1n 4u 0 1n
wrdata kick_cm.txt v(outp) v(outn)
.endc
.end
