* Lednam behavioural model, with the pins of lednam_core and lednam
* Needs the compiled model/lednam.va (pre_osdi) and a card for lednam_fit
* with .param model_rin and model_rf, which the model bench writes.
.subckt lednam_model_core inp inn outp outn fbp fbn mode ibias vdd vddo vss

* Rin and Rf at their simulated values
Rinp inp sum_p {model_rin}
Rfp fbp sum_p {model_rf}
Rinn inn sum_n {model_rin}
Rfn fbn sum_n {model_rf}

Namp sum_p sum_n outp outn fbp fbn vdd vss lednam_fit
.ends lednam_model_core

.subckt lednam_model inp inn outp outn mode ibias vdd vddo vss
Xcore inp inn outp outn outp outn mode ibias vdd vddo vss lednam_model_core
.ends lednam_model

* The global loop alone: the drains, Miller capacitors and sense stay
* together on outp and only Rf returns from fbp, so a loop probe between
* the two opens the outer differential loop with the inner loops closed.
.subckt lednam_model_global inp inn outp outn fbp fbn mode ibias vdd vddo vss
Rinp inp sum_p {model_rin}
Rfp fbp sum_p {model_rf}
Rinn inn sum_n {model_rin}
Rfn fbn sum_n {model_rf}
Namp sum_p sum_n outp outn outp outn vdd vss lednam_fit
.ends lednam_model_global
