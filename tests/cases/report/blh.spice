* Baseline holder, a stand-in written by hand as a test case of the prediction report
.subckt blh VDD VSS SENSE REF FB IBIAS
.ends
