Lednam start-up: supply ramp, outputs held at vddo, late ibias
.include ../circuit/lednam.spice
.param held=0 late=0

* 10 us supply ramp; mode follows the supply
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddo vddo 0 pwl(0 0 10u {vdd})
Vmode mode_s 0 pwl(0 0 10u {range_h*vdd})
Rmode mode_s mode 1k

* ibias from the start, or 5 us after the ramp
Ib vdd ibias pwl(0 {10u*(1-late)} 15u {10u*(1-late)} 15.01u 10u)
Rib vdd ibias 10meg
Cib vdd ibias 1p

* outputs held at vddo until 20 us through 0.5 ohm switches
Vhold hold 0 pwl(0 {held} 20u {held} 20.01u 0)
Shp outp vddo hold 0 hold_switch
Shn outn vddo hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=0.5 roff=1e12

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
save v(outp) v(outn)
tran 50n 80u 0 50n uic
wrdata startup_ramp.txt v(outp) v(outn)
alterparam held=1
reset
tran 50n 80u 0 50n uic
wrdata startup_held.txt v(outp) v(outn)
alterparam held=0
alterparam late=1
reset
tran 50n 80u 0 50n uic
wrdata startup_late.txt v(outp) v(outn)
.endc
.end
