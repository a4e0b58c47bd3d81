* comparator: weak-inversion preamp, PMOS StrongARM, SR latch

.subckt comparator top ref clk comp vbp vdd vss

* preamp tail and input pair
* The tail runs at 15 uA rather than 10 uA. The pair's weak-inversion slope factor
* is about 1.6 in this kit, and at 10 uA comp_noise gave 117 uV at ff_hot, 85 C.
XMT tail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=15    ; 15 bias units; wide so 100 mV VDS keeps it saturated
* The pair's well is tied to VDD, not to the tail. In the 0.2 V mode the source sits
* about 0.7 V below VDD, and the body effect lifts the tail by some 100 mV, so the pair
* keeps VSD when the rppd loads come out high (res wcs, 85 C). With the well on the
* tail that VSD fell to 65 mV at ff, 1.32 V, 85 C and gain_low to 2.2. At ss_cold the
* source is close to VDD and the shift is small, so the tail keeps its headroom.
XM1 pout top tail vdd sg13_lv_pmos w=48u l=0.5u ng=6     ; width for gm/Id and tail headroom, length for 1/f
XM2 nout ref tail vdd sg13_lv_pmos w=48u l=0.5u ng=6

* loads and pole
* Gain is set by the output common mode over n Vt. The loads stay near 47 kohm so the
* output common mode (0.35 V at tt, 0.41 V at res wcs and 85 C) leaves the pair's VSD.
XR1 pout vss vss rppd w=1u l=29u b=5                     ; 47 kohm, output common mode 0.35 V
XR2 nout vss vss rppd w=1u l=29u b=5
XC1 pout vss cap_cmim w=14.2u l=14.2u                    ; 305 fF; XN2 adds its overlaps and junctions on pout
XC2 nout vss cap_cmim w=15u l=15u                        ; 340 fF, pole 9.3 MHz at tt with the latch input

* reference-side neutralization
* XM2's gate-drain overlap hands the tap about 5 fC whenever the preamp swings to one
* side, so an equal overlap from the opposite output cancels it on ref. It is a PMOS of
* half XM2's width with source and drain on pout, whose two overlaps follow XM2's over the
* MOS corners; a 38 fF MIM in its place did not, and left 0.279 LSB of tap shift where the
* cap corner and the MOS corner move apart (ff, 85 C, cap wcs; tap_kick).
XN2 pout ref pout vdd sg13_lv_pmos w=24u l=0.5u ng=1    ; same L as XM2, one finger (three stopped tap_kick at tt)

* StrongARM, resets low while clk is high
* The input pair integrates onto 180 fF at x1 and x2. Its channel noise averages over
* the integration time, about 0.6 ns at ff_hot, which keeps the latch near 40 uV at
* the comparator input (comp_noise). With only its own drain capacitance the pair
* integrated for 58 ps and gave about 125 uV.
* The slow integration also lets the second stage settle at a balanced state near
* mid rail when the input is within about 100 uV, and the SR latch then keeps the
* previous decision. A strong latch tail and an NMOS pair three times the PMOS width
* make it regenerate, which brought the hysteresis at ff, res wcs, 85 C from about
* 145 uV to 35 uV (thresholds).
XML0 stail clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; strong enough to regenerate
XML1 x1 pout stail vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; PMOS input for the preamp's 0.35 V output, wide for gm/Id
XML2 x2 nout stail vdd sg13_lv_pmos w=8u l=0.13u ng=4
XCX1 x1 vss cap_cmim w=11u l=11u                         ; 180 fF integration cap
XCX2 x2 vss cap_cmim w=11u l=11u
XML3 o1 o2 x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; weak against the NMOS pair
XML4 o2 o1 x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XML5 o1 o2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1        ; NMOS pair strong against the PMOS, so the balance is unstable
XML6 o2 o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMR1 x1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset switches, small to spare the clock
XMR2 x2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3 o1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR4 o2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverters, equal loads on o1 and o2
XMI1N s_n o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P s_n o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N r_n o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P r_n o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NAND SR latch, holds through the reset
XMA1N q s_n na1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA2N na1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA1P q s_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA2P q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB1N qb r_n nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB2N nb1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB1P qb r_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB2P qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output driver
XMON comp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOP comp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends comparator
