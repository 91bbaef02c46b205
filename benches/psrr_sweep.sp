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
* The settle is 1.2 periods and at least 4 us before four analysed periods,
* and the step 1/100 of a period and at most 100 ns, which gives psrr's and
* psrr_1m's runs at 100 kHz and 1 MHz.
.csparam tstop={max(4e-6,1.2/f0)+4/f0}
.csparam tstep={min(1e-2/f0,100e-9)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, as in psrr
optran 1 1 0 100n 100u 0

save v(outp) v(outn) v(vdd)
tran $&tstep $&tstop 0 $&tstep
wrdata psrr.txt v(outp) v(outn) v(vdd)
.endc
.end
