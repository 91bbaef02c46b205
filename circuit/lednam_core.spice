* Lednam core: both sides, the common-mode loop and the bias
* The core keeps the output-stage drains (outp, outn) apart from the
* Miller, feedback and sense side (fbp, fbn), which the wrapper joins to
* them, so that a loop probe between the two opens every loop at once.
.subckt lednam_core inp inn outp outn fbp fbn mode ibias vdd vddo vss

* Rin and Rf
Xfb inp inn fbp fbn sum_p sum_n vss lednam_feedback

* blocks
Xin sum_p sum_n o1p o1n cm_ctrl pbias nbias pcas ncas vdd vss lednam_input_stage
Xs2p o1p o2p pbias vdd vss lednam_pmos_stage
Xs2n o1n o2n pbias vdd vss lednam_pmos_stage
Xs3p o2p o3p c3p gnp pcas nbias vdd vss lednam_nmos_stage
Xs3n o2n o3n c3n gnn pcas nbias vdd vss lednam_nmos_stage
Xoutp o3p gnp outp nbias pbias vdd vddo vss lednam_output_stage
Xoutn o3n gnn outn nbias pbias vdd vddo vss lednam_output_stage
Xcm fbp fbn cm_ctrl nbias vdd vss lednam_cmfb
Xbias ibias mode pbias nbias pcas ncas rep1 rep2 rep3 mode_h mode_l vdd vddo vss lednam_bias

* Miller and range L capacitors with their switches
Xcomp o1p o2p c3p o3p fbp o1n o2n c3n o3n fbn mode_h mode_l rep1 rep2 rep3 vdd vss lednam_compensation

.ends lednam_core
