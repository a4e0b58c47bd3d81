* refsel: VREF or TAP onto the preamp reference input, precharged on the way down

.subckt refsel vref tap refsel ref vdd vss

* select complement
XMIN refsel_n refsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP refsel_n refsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* delayed select
* The RC sets the precharge window, about 90 ns at tt, 115 ns at ss_cold and 73 ns at
* ff_hot. The window covers bit 8's trial on the array and most of the preamp's
* common-mode recovery, and still leaves 60 ns before the first decision.
XMDN delay_in refsel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDP delay_in refsel_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRD delay_in delay_rc vss rppd w=0.5u l=250u                   ; 127 kohm
XCD delay_rc vss cap_cmim w=26u l=26u                           ; 1.0 pF
XMEN delayed_n delay_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP delayed_n delay_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMFN delayed delayed_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP delayed delayed_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VREF enable, refsel and delayed high
* VREF waits for the delay after refsel rises, so it never meets the tap.
XMA1 vref_on_n refsel and_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2 and_a delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA3 vref_on_n refsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA4 vref_on_n delayed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA5 vref_on vref_on_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA6 vref_on vref_on_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge enable, refsel low and delayed still high
XMB1 pre_on refsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2 pre_on delayed_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB3 pre_on refsel nor_b vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB4 nor_b delayed_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* tap enable, refsel and delayed low
XMC1 tap_on refsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC2 tap_on delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC3 tap_on refsel nor_c vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC4 nor_c delayed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC5 tap_on_n tap_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC6 tap_on_n tap_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VREF gate
* At 0.45 V both devices sit near threshold at ss_cold, so the NMOS carries the
* gate. Its 0.3 um channel has a lower threshold than minimum length.
XMVN ref vref_on vref vss sg13_lv_nmos w=3u l=0.3u ng=1       ; 1.8 kohm at 0.45 V, ss_cold
XMVP ref vref_on_n vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; minimum, keeps ref capacitance low

* precharge gate
* The precharge gate is small on purpose. Its own channel charge, released onto ref
* as it opens, would otherwise be paid by the tap on top of the tap gate's release.
XMPN ref pre_on pre vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; 0.25 V step settles in about 1 ns

* precharge reservoir
* The reservoir takes the 0.25 V step of the preamp's reference input (about 20 fC
* at tt), which the tap would otherwise pay. It sits 4.3 mV below the tap at
* design centre because each precharge lifts it by about 5 mV.
* Equal 255 kohm units keep the ratio 10/23 at every res corner. The 5.9 Mohm total
* draws 77 nA, so the ladder bench's VREF current stays under 1 uA at res bcs.
XRP0 vref pre12 vss rppd w=0.5u l=500u
XRP1 pre12 pre11 vss rppd w=0.5u l=500u
XRP2 pre11 pre10 vss rppd w=0.5u l=500u
XRP3 pre10 pre9 vss rppd w=0.5u l=500u
XRP4 pre9 pre8 vss rppd w=0.5u l=500u
XRP5 pre8 pre7 vss rppd w=0.5u l=500u
XRP6 pre7 pre6 vss rppd w=0.5u l=500u
XRP7 pre6 pre5 vss rppd w=0.5u l=500u
XRP8 pre5 pre4 vss rppd w=0.5u l=500u
XRP9 pre4 pre3 vss rppd w=0.5u l=500u
XRP10 pre3 pre2 vss rppd w=0.5u l=500u
XRP11 pre2 pre1 vss rppd w=0.5u l=500u
XRP12 pre1 pre vss rppd w=0.5u l=500u
XRP13 pre low8 vss rppd w=0.5u l=500u
XRP14 low8 low7 vss rppd w=0.5u l=500u
XRP15 low7 low6 vss rppd w=0.5u l=500u
XRP16 low6 low5 vss rppd w=0.5u l=500u
XRP17 low5 low4 vss rppd w=0.5u l=500u
XRP18 low4 low3 vss rppd w=0.5u l=500u
XRP19 low3 low2 vss rppd w=0.5u l=500u
XRP20 low2 low1 vss rppd w=0.5u l=500u
XRP21 low1 low0 vss rppd w=0.5u l=500u
XRP22 low0 vss vss rppd w=0.5u l=500u
XCP pre vss cap_cmim w=52u l=52u                              ; 4.1 pF

* TAP gate
XMTN ref tap_on tap vss sg13_lv_nmos w=1u l=0.13u ng=1     ; about 1.6 kohm at 0.2 V, ss_cold
XMTP ref tap_on_n tap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends refsel
