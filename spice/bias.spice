* bias: IBIAS mirror for the preamp tail

.subckt bias ibias vbp vdd vss

* IBIAS diode and NMOS mirror
XMN1 ibias ibias vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ; strong inversion and long channel, 2% DIBL error over the vbp range
XMN2 vbp ibias vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ; 1:1 with XMN1

* PMOS diode, one tail unit
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1       ; same unit as the tail, near weak inversion at 1 uA

.ends bias
