Lednam loop gain, differential and common mode
.include ../circuit/lednam.spice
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

* Tian probes between the output-stage drains and the Miller, feedback
* and sense side
Vprp outp fbp dc 0 ac 0
Vprn outn fbn dc 0 ac 0
Iprp 0 outp dc 0 ac 0
Iprn 0 outn dc 0 ac 0

* 4 pC kicks, antiphase at 0.2 us and in phase at 1.7 us
* They have no amplitude until the transient, so that the operating point
* of every ac, itself a transient (optran), never sees them.
Ikdp 0 outp dc 0 pulse(0 0 0.2u 1n 1n 20n 1)
Ikdn 0 outn dc 0 pulse(0 0 0.2u 1n 1n 20n 1)
Ikcp 0 outp dc 0 pulse(0 0 1.7u 1n 1n 20n 1)
Ikcn 0 outn dc 0 pulse(0 0 1.7u 1n 1n 20n 1)

Xdut inp inn outp outn fbp fbn mode ibias vdd vddo 0 lednam_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
* Every ac finds its own, so the first one's is kept and written. Gear
* integration lets the start-up transient take 1 us steps: with the
* trapezoidal rule the fast nodes would still ring at its end.
option method=gear keepopinfo
optran 0 0 0 1u 100u 0

* differential: voltage then current injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1k 1g
setplot op1
let load = @clp[capacitance]
wrdata op.txt v(outp) v(outn) load
setplot ac1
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

* kicks, at the largest load only
* The transient's own operating point sees them too, early in its 100 us.
* Its trapezoidal start-up leaves a few hundredths of a millivolt on the
* outputs, under 0.5 % of a kick.
if op1.load > 1.5e-10
  alter @ikdp[pulse] = [ 0 200u 0.2u 1n 1n 20n 1 ]
  alter @ikdn[pulse] = [ 0 -200u 0.2u 1n 1n 20n 1 ]
  alter @ikcp[pulse] = [ 0 200u 1.7u 1n 1n 20n 1 ]
  alter @ikcn[pulse] = [ 0 200u 1.7u 1n 1n 20n 1 ]
  option method=trap
  save v(outp) v(outn)
  tran 5n 3.2u 0 5n
  wrdata kick.txt v(outp) v(outn)
end
.endc
.end
