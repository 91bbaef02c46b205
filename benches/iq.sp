Lednam output-stage quiescent current, idle
.include ../circuit/lednam.spice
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

Xdut inp inn outp outn mode ibias vdd vddo 0 lednam

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 100n 100u 0
save v(outp) v(outn) i(vddo) i(vinp) i(vinn) @m.xdut.xcore.xoutp.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xoutn.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 100n 10u 0 100n
wrdata iq.txt v(outp) v(outn) i(vddo) i(vinp) i(vinn) @m.xdut.xcore.xoutp.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xoutn.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
