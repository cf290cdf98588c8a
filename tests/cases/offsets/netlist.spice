* Offset study case: two amplifier subcircuits, a capacitor and a top cell

.subckt amp VDD VSS INP INN OUT PB
XMT tail PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMP1 OUT INP tail VDD sg13_hv_pmos w=4u l=4u ng=2
XMP2 mid INN tail VDD sg13_hv_pmos w=4u l=4u ng=2
XMN1 mid mid VSS VSS sg13_hv_nmos w=8u l=1u ng=2
XMN2 OUT mid VSS VSS sg13_hv_nmos w=8u l=1u ng=2
XC1 VSS OUT cap_cmim w=5u l=5u
.ends amp

* Follower with its own well
.subckt follow VDD VSS IN OUT
XMF OUT IN src src sg13_hv_pmos w=0.3u l=0.4u ng=1
XMI src IN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends follow

.subckt top VDD VSS INP INN OUT PB
Xamp VDD VSS INP INN MID PB amp
Xfollow VDD VSS MID OUT follow
.ends top
