* Lednam compensation: Miller capacitors and the range L capacitors of both sides
.subckt lednam_compensation o1p o2p o3p outp o1n o2n o3n outn mode_h mode_l rep1 rep2 rep3 vdd vss

* Miller capacitors, bottom plate on the output
XC1p o1p outp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XC2p o2p outp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3p o3p outp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1n o1n outn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XC2n o2n outn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3n o3n outn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* range L capacitors, switched at the inner plate
* An open inner plate is parked on the replica of its node, so closing
* the switch moves little charge. The PMOS n-wells stay on vdd because
* o3 falls well below its quiescent level on sourcing peaks.
XC1xp n1xp outp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XS1pp n1xp mode_h o1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS1np n1xp mode_l o1p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=0.5
XP1p n1xp mode_l rep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC2xp n2xp outp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XS2np n2xp mode_l o2p vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS2pp n2xp mode_h o2p vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP2p n2xp mode_h rep2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 l=0.5
XC3xp n3xp outp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XS3pp n3xp mode_h o3p vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 nf=10 ad=30 as=36 pd=106 ps=127.2 l=0.5
XS3np n3xp mode_l o3p vss sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP3p n3xp mode_l rep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC1xn n1xn outn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XS1pn n1xn mode_h o1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS1nn n1xn mode_l o1n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=0.5
XP1n n1xn mode_l rep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC2xn n2xn outn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XS2nn n2xn mode_l o2n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS2pn n2xn mode_h o2n vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP2n n2xn mode_h rep2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 l=0.5
XC3xn n3xn outn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XS3pn n3xn mode_h o3n vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 nf=10 ad=30 as=36 pd=106 ps=127.2 l=0.5
XS3nn n3xn mode_l o3n vss sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP3n n3xn mode_l rep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
.ends lednam_compensation
