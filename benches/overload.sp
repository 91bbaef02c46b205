Lednam overload: 2.5 times full scale, 100 kHz in range H, 10 kHz in range L
.include ../circuit/lednam.spice
.include fixture.spice

* range_h and cload come from the row's conditions. Range L slews at about
* 0.5 V/us, too slowly for 2.5 times full scale at 100 kHz, so its tone is 10 kHz.
.param f0={range_h*100e3+(1-range_h)*10e3}

* supplies
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}

* 2.5 times the full-scale 0.505 V peak a side, 0.9 V common mode, 100 ohm
* The AC point gives the closed-loop gain for the post's linear waveform.
Vinp inp_s 0 dc 0.9 ac 1 sin(0.9 1.2625 {f0})
Vinn inn_s 0 dc 0.9 ac 1 180 sin(0.9 -1.2625 {f0})
Rsp inp_s inp 100
Rsn inn_s inn 100

* the range's load and cload per output
Rl outp outn {range_h*100+(1-range_h)*600}
Clp outp 0 {cload}
Cln outn 0 {cload}

Xdut inp inn outp outn mode ibias vdd vddo 0 lednam

* run length and step
* The post analyses the clippings at 3/4 and 5/4 of a period, each up to the
* next peak. A 5 ns step in range H resolves the 80 ns recovery edges.
.csparam f0={f0}
.csparam tstop={1.8/f0}
.csparam tstep={range_h*5e-9+(1-range_h)*50e-9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 100n 100u 0
save v(outp) v(outn) v(inp_s) v(inn_s)
ac lin 1 $&f0 $&f0
wrdata ac.txt v(outp) v(outn) v(inp_s) v(inn_s)
tran $&tstep $&tstop 0 $&tstep
wrdata overload.txt v(outp) v(outn) v(inp_s) v(inn_s)
.endc
.end
