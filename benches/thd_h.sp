Lednam THD, range H, 100 kHz into the line
.include ../circuit/lednam.spice
.include fixture.spice
.param range_h=1

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* 0.505 V peak a side at 0.9 V common mode through 100 ohm
* The source and Rin divide by 10.1/10, so the output is 2.0 Vpp.
Vinp inp_s 0 sin(0.9 0.505 100k)
Vinn inn_s 0 sin(0.9 -0.505 100k)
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
* The floor bench runs this deck on the schematic, where gmin stepping
* fails, so the transient operating point stays.
optran 0 0 0 100n 100u 0

* 4 us settle, then the four analysed periods
save v(outp) v(outn) v(inp) v(inn)
tran 10n 44u 0 10n
wrdata thd.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
