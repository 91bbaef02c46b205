* Lednam third stage: non-inverting NMOS common source
.subckt lednam_nmos_stage in out comp sink pcas nbias vdd vss

* input device, 100 uA in range H, degenerated so that gm3 sits below the
* output pole at 200 pF
XM14 d14 in s14 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=1
XRs14 s14 vss vss sky130_fd_pr__res_high_po w=1.41 l=22

* 1:1 PMOS mirror
XM16 d14 d14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 nf=8 ad=24 as=26.4 pd=86.4 ps=95.04 l=1
XM17 comp d14 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 nf=8 ad=24 as=26.4 pd=86.4 ps=95.04 l=1

* cascode into the Mp gate
* C3 returns to its source (comp), a low-impedance node, so the inner
* loop sees C3 over the gate capacitance rather than a Miller divider.
XM18 out pcas comp vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 nf=16 ad=48 as=52.8 pd=172.8 ps=190.08 l=1

* load, 40 units of 2.5 uA from the Mn gate
* The stage's current passes through the class-AB pair of the output
* stage, from the Mp gate (out) to the Mn gate (sink).
XM15 sink nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 nf=40 ad=60 as=63 pd=224 ps=235.2 l=4
.ends lednam_nmos_stage
