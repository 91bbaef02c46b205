Lednam THD at tone f0, amp peak a side, either range
.include ../circuit/lednam.spice
.include fixture.spice

* f0, amp, range_h and periods come from signoff sim --at. The post reads
* f0 and periods from SIGNOFF_F0 and SIGNOFF_PERIODS.

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* amp peak a side at 0.9 V common mode through 100 ohm
* The source and Rin divide by 10.1/10, so 0.505 V gives 2.0 Vpp at the output.
Vinp inp_s 0 sin(0.9 {amp} {f0})
Vinn inn_s 0 sin(0.9 {-amp} {f0})
Rsp inp_s inp 100
Rsn inn_s inn 100

* the range's load: 100 ohm and 100 pF per output, or 600 ohm
Rl outp outn {range_h*100 + (1-range_h)*600}
Clp outp 0 {range_h*100e-12}
Cln outn 0 {range_h*100e-12}

Xdut inp inn outp outn mode ibias vdd vddo 0 lednam

* run length and step
* At least 4 us and a tenth of a period settle before the analysed periods.
* The step is 1/1000 of a period and at most 100 ns, which gives thd_h's and
* thd_l's runs at 100 kHz and 10 kHz. The expressions hold no spaces, because
* signoff only sees that the deck uses periods in an unbroken one.
.csparam tstop={max(4e-6,0.1/f0)+periods/f0}
.csparam tstep={min(1e-3/f0,100e-9)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 100n 100u 0
save v(outp) v(outn) v(inp) v(inn)
tran $&tstep $&tstop 0 $&tstep
wrdata thd.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
