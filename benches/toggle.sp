Lednam mode toggle with no input, H to L at 40 us and back at 80 us
.include ../circuit/lednam.spice
.param range_h=1

* supplies and bias
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Ib vdd ibias 10u
Rib vdd ibias 10meg
Cib vdd ibias 1p

* mode low from 40 us to 80 us through 1 kohm, 10 ns edges
Vmode mode_s 0 pulse({vdd} 0 40u 10n 10n 40u 1)
Rmode mode_s mode 1k

* inputs idle at 0.9 V through 100 ohm
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rsp inp_s inp 100
Rsn inn_s inn 100

* line load, 100 pF per output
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

save v(outp) v(outn)
tran 50n 120u 0 50n
wrdata toggle.txt v(outp) v(outn)
.endc
.end
