* Lednam class-AB output stage with a floating class-AB control
.subckt lednam_output_stage gate_p gate_n out nbias pbias vdd vddo vss

* output devices, 10 um fingers
* Mp sources 10 mA with its gate 1.3 V above vss at ss, -40 C, 3.0 V,
* which leaves the class-AB pair its drain-source voltage.
XMp out gate_p vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=600 nf=60 ad=174 as=180 pd=634.8 ps=642 l=0.5
XMn out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 nf=60 ad=174 as=180 pd=634.8 ps=642 l=1

* class-AB pair between the gates, 50 uA each at idle
* Mabp has its n-well on its source so that no body effect eats the
* 0.4 V left between its gate bias and vss at ss, -40 C, 3.0 V.
XMabp gate_n vbp gate_p gate_p sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=14.4 pd=43.2 ps=51.6 l=1
XMabn gate_p vbn gate_n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1

* translinear references, Mp and Mn at a 23rd with 50 uA
* The ratio is 23, not 30, because the output devices sit at a higher
* drain-source voltage than their diode-connected references, and the
* drain-induced barrier lowering that this leaves raises Iq, by about 15 %
* in range H and 23 % in range L at tt, and because 23 centres the
* spread of both ranges under mismatch.
XMpr rp rp vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=26 nf=2 ad=7.8 as=15.6 pd=27.2 ps=54.4 l=0.5
XMabpr vbp vbp rp rp sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=14.4 pd=43.2 ps=51.6 l=1
XMsp vbp nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 nf=10 ad=30 as=36 pd=106 ps=127.2 l=4
XMsn vbn pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 nf=20 ad=24 as=26.4 pd=92 ps=101.2 l=2
XMabnr vbn vbn rn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1
XMnr rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=26 nf=2 ad=7.8 as=15.6 pd=27.2 ps=54.4 l=1
.ends lednam_output_stage
