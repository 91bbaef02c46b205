Lednam PSRR, range H, 100 mV ripple at 1 MHz on vdd and vddo
.include ../circuit/lednam.spice
.include fixture.spice
.param range_h=1
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* 100 mV ripple on both supplies, started after the operating point
Vdd vdd 0 sin({vdd} 0.1 1meg)
Vddo vddo 0 sin({vdd} 0.1 1meg)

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
* Newton and gmin stepping find it within 0.03 mV of the 100 us transient on
* every node, in a third of the time. The transient stays as the fallback.
optran 1 1 0 100n 100u 0

* 4 us settle, then the four analysed periods
save v(outp) v(outn) v(vdd)
tran 10n 8u 0 10n
wrdata psrr.txt v(outp) v(outn) v(vdd)
.endc
.end
