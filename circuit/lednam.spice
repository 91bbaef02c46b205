* Lednam line driver top cell
.subckt lednam inp inn outp outn mode ibias vdd vddo vss
Xcore inp inn outp outn outp outn mode ibias vdd vddo vss lednam_core
.ends lednam
