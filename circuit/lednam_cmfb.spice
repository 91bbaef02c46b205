* Lednam common-mode feedback: res_high_po sense, degenerated NMOS error pair
.subckt lednam_cmfb outp outn cm_ctrl nbias vdd vss

* output sense, 2 x 100 kohm with a lead capacitor across each
XRsp outp vcm vss sky130_fd_pr__res_high_po w=0.69 l=205
XRsn outn vcm vss sky130_fd_pr__res_high_po w=0.69 l=205
XCsp vcm outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsn vcm outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vdd/2 reference, 2 x 200 kohm and 40 pF to vss (4 us), the capacitor in 25 um MIM units
* A slower reference would hold the output common mode back at power-up.
XRr1 vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=410
XRr2 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=410
XCr vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
XCr2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* error pair, 5 uA a side, degenerated so that the common-mode loop
* gain stays below half the differential one
* Rdeg of about 66 kohm sets both the common-mode crossover and the
* output common-mode error under mismatch, so it is a compromise between
* margin at ff, 3.0 V and 85 C and the common mode left by mismatch.
XMe1 de1 vcm se1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=1
XMe2 de2 vref se2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=1
XRdeg se1 se2 vss sky130_fd_pr__res_high_po w=0.69 l=134
XMt1 se1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=4
XMt2 se2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=4

* loads: de2 is mirrored into the cm_ctrl diode, de1 only balances the pair
XMl1 de1 de1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 nf=2 ad=4.8 as=9.6 pd=17.2 ps=34.4 l=8
XMl2 de2 de2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 nf=2 ad=4.8 as=9.6 pd=17.2 ps=34.4 l=8
XMl3 cm_ctrl de2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 nf=2 ad=4.8 as=9.6 pd=17.2 ps=34.4 l=8

* cm_ctrl diode: one fold sink unit, so each CMFB sink carries 3 times it
XMcm cm_ctrl cm_ctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 ad=6 as=6 pd=21.2 ps=21.2 l=4
.ends lednam_cmfb
