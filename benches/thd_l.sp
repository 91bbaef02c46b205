Lednam THD, range L, 10 kHz into 600 ohm
.include ../circuit/lednam.spice
.include fixture.spice
.param range_h=0

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* 0.505 V peak a side at 0.9 V common mode through 100 ohm
* The source and Rin divide by 10.1/10, so the output is 2.0 Vpp.
Vinp inp_s 0 sin(0.9 0.505 10k)
Vinn inn_s 0 sin(0.9 -0.505 10k)
Rsp inp_s inp 100
Rsn inn_s inn 100

* 600 ohm differential
Rl outp outn 600

Xdut inp inn outp outn mode ibias vdd vddo 0 lednam

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
* Gmin stepping fails in range L at ff_hot_low, so the transient stays.
optran 0 0 0 100n 100u 0

* 10 us settle, then the two analysed periods
save v(outp) v(outn) v(inp) v(inn)
tran 100n 210u 0 100n
wrdata thd.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
