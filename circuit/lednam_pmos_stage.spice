* Lednam second stage: non-inverting PMOS common source
.subckt lednam_pmos_stage in out pbias vdd vss

* input device, 25 uA in range H
XM10 d10 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1

* 1:1 NMOS mirror
XM11 d10 d10 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=1
XM12 out d10 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=1

* load, 10 units
XM13 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=10 ad=12 as=14.4 pd=46 ps=55.2 l=2

.ends lednam_pmos_stage
