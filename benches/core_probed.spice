* Lednam core with its loops brought out for the probes
* The same instances as lednam_core, with the far end of Rf (rfp, rfn)
* and the inner plates of the Miller network (m1, m2, m3 at o1, o2, c3,
* and mx3 at o3 for the range L capacitor) on pins of their own. A bench
* joins each pair directly or through a probe. tests/test_core_probed.py
* holds this netlist to circuit/lednam_core.spice.
.subckt lednam_core_probed inp inn outp outn fbp fbn rfp rfn o1p o1n o2p o2n c3p c3n o3p o3n
+ m1p m1n m2p m2n m3p m3n mx3p mx3n mode ibias vdd vddo vss

* Rin and Rf
Xfb inp inn rfp rfn sum_p sum_n vss lednam_feedback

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
Xcomp m1p m2p m3p mx3p fbp m1n m2n m3n mx3n fbn mode_h mode_l rep1 rep2 rep3 vdd vss lednam_compensation

.ends lednam_core_probed
