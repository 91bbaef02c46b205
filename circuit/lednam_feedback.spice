* Lednam gain-setting resistors: Rin and Rf of both sides
.subckt lednam_feedback inp inn fbp fbn sum_p sum_n vss

* 4 interleaved 2.5 kohm units each, res_high_po 5.73 um wide
XRinp1 inp ri_p1 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinp2 ri_p1 ri_p2 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinp3 ri_p2 ri_p3 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinp4 ri_p3 sum_p vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfp1 fbp rf_p1 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfp2 rf_p1 rf_p2 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfp3 rf_p2 rf_p3 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfp4 rf_p3 sum_p vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinn1 inn ri_n1 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinn2 ri_n1 ri_n2 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinn3 ri_n2 ri_n3 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRinn4 ri_n3 sum_n vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfn1 fbn rf_n1 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfn2 rf_n1 rf_n2 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfn3 rf_n2 rf_n3 vss sky130_fd_pr__res_high_po w=5.73 l=42.8
XRfn4 rf_n3 sum_n vss sky130_fd_pr__res_high_po w=5.73 l=42.8
.ends lednam_feedback
