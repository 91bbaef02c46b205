* Lednam compensation: Miller capacitors and the range L capacitors of both sides
.subckt lednam_compensation o1p o2p c3p o3p outp o1n o2n c3n o3n outn mode_h mode_l rep1 rep2 rep3 vdd vss

* Miller capacitors, bottom plate on the output, in units of 250 um2
* C3 returns to the cascode source of stage 3 (c3), not to the Mp gate,
* so the inner loop sees C3 over the gate capacitance and the output pole
* moves up. C1 12, C2 18 and C3 6 units are set by the margins at 200 pF.
XC1p_1 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_2 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_3 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_4 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_5 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_6 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_7 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_8 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_9 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_10 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_11 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1p_12 o1p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_1 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_2 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_3 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_4 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_5 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_6 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_7 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_8 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_9 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_10 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_11 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_12 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_13 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_14 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_15 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_16 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_17 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2p_18 o2p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_1 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_2 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_3 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_4 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_5 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3p_6 c3p outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_1 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_2 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_3 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_4 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_5 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_6 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_7 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_8 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_9 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_10 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_11 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1n_12 o1n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_1 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_2 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_3 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_4 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_5 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_6 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_7 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_8 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_9 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_10 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_11 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_12 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_13 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_14 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_15 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_16 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_17 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2n_18 o2n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_1 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_2 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_3 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_4 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_5 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3n_6 c3n outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* range L capacitors, switched at the inner plate
* An open inner plate is parked on the replica of its node, so closing
* the switch moves little charge. The PMOS n-wells stay on vdd because
* o3 falls well below its quiescent level on sourcing peaks. C3x goes to
* the Mp gate (o3): on the cascode source it would meet the cascode's own
* pole, which falls to about 9 MHz at the range L current.
XC1xp_1 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_2 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_3 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_4 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_5 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_6 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_7 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xp_8 n1xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS1pp n1xp mode_h o1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS1np n1xp mode_l o1p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=0.5
XP1p n1xp mode_l rep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC2xp_1 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_2 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_3 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_4 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_5 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_6 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_7 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_8 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_9 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xp_10 n2xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS2np n2xp mode_l o2p vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS2pp n2xp mode_h o2p vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP2p n2xp mode_h rep2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 l=0.5
XC3xp_1 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xp_2 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xp_3 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xp_4 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xp_5 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xp_6 n3xp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS3pp n3xp mode_h o3p vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 nf=10 ad=30 as=36 pd=106 ps=127.2 l=0.5
XS3np n3xp mode_l o3p vss sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP3p n3xp mode_l rep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC1xn_1 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_2 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_3 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_4 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_5 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_6 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_7 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC1xn_8 n1xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS1pn n1xn mode_h o1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS1nn n1xn mode_l o1n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=0.5
XP1n n1xn mode_l rep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
XC2xn_1 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_2 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_3 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_4 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_5 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_6 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_7 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_8 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_9 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2xn_10 n2xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS2nn n2xn mode_l o2n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 ad=6 as=12 pd=21.2 ps=42.4 l=0.5
XS2pn n2xn mode_h o2n vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP2n n2xn mode_h rep2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 l=0.5
XC3xn_1 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xn_2 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xn_3 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xn_4 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xn_5 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3xn_6 n3xn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS3pn n3xn mode_h o3n vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 nf=10 ad=30 as=36 pd=106 ps=127.2 l=0.5
XS3nn n3xn mode_l o3n vss sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 ad=12 as=18 pd=43.2 ps=64.8 l=0.5
XP3n n3xn mode_l rep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 l=0.5
.ends lednam_compensation
