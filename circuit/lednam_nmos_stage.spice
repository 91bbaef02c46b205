* Lednam third stage: non-inverting NMOS common source
.subckt lednam_nmos_stage in out sink nbias vdd vss

* input device, 100 uA in range H
XM14 d14 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1

* 1:1 PMOS mirror into the Mp gate
XM16 d14 d14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1
XM17 out d14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1

* load, 40 units of 2.5 uA from the Mn gate
* The stage's current passes through the class-AB pair of the output
* stage, from the Mp gate (out) to the Mn gate (sink).
XM15 sink nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 nf=40 ad=60 as=63 pd=224 ps=235.2 l=4
.ends lednam_nmos_stage
