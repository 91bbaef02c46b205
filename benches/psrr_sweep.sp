Lednam PSRR, range H, 100 mV ripple at f0 on vdd and vddo
.include ../circuit/lednam.spice
.include fixture.spice
.param range_h=1
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* f0 comes from signoff sim --at, and the post reads it from SIGNOFF_F0.

* 100 mV ripple on both supplies, started after the operating point
Vdd vdd 0 sin({vdd} 0.1 {f0})
Vddo vddo 0 sin({vdd} 0.1 {f0})

* inputs idle at 0.9 V through 100 ohm
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rsp inp_s inp 100
Rsn inn_s inn 100

* line: 100 ohm differential, 100 pF per output
Rl outp outn 100
Clp outp 0 100p
Cln outn 0 100p

Xdut inp inn outp outn mode ibias vdd vddo 0 lednam

* run length and step
* 30 us settle, as in psrr_1m, before four periods. The step is 1/200 of a
* period and at most 20 ns, which gives psrr's and psrr_1m's steps.
.csparam tstop={30e-6+4/f0}
.csparam tstep={min(5e-3/f0,20e-9)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 100n 100u 0
save v(outp) v(outn) v(vdd)
tran $&tstep $&tstop 0 $&tstep
wrdata psrr.txt v(outp) v(outn) v(vdd)
.endc
.end
