* refsel: VREF or TAP onto the preamp reference input, precharged on the way down

.subckt refsel vref tap refsel ref vdd vss

* select complement
XMIN refsel_n refsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP refsel_n refsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* delayed select
* The RC sets the precharge window, about 37 ns at tt, 49 ns at ss_cold and 30 ns at
* ff_hot. The window takes the reference input's 0.25 V step off the tap, and it ends
* early because the reservoir's level depends on the conversions before. The preamp then
* settles from the small step onto the tap long before bit 8 decides. A 115 ns window at
* ss_cold left 0.23 to 0.65 LSB on that decision, growing over back-to-back conversions.
XMDN delay_in refsel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDP delay_in refsel_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRD delay_in delay_rc vss rppd w=0.5u l=100u                   ; 51 kohm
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
* at tt), which the tap would otherwise pay. It rests at 13/28 of VREF, about 9 mV above
* the tap at design centre, and each precharge lifts it by about 5 mV. The reference
* input therefore meets the tap from above and hands it about 1 fC, which offsets what
* the preamp's later swings take from the tap. With the reservoir 4 mV below the tap
* and the short window, tap_kick read 0.35 LSB at ff, 1.32 V, 85 C, res and cap wcs.
* Equal 255 kohm units keep the ratio at every res corner. The 7.1 Mohm total draws
* 63 nA, so the ladder bench's VREF current stays under 1 uA at res bcs.
XRP0 vref pre_up14 vss rppd w=0.5u l=500u
XRP1 pre_up14 pre_up13 vss rppd w=0.5u l=500u
XRP2 pre_up13 pre_up12 vss rppd w=0.5u l=500u
XRP3 pre_up12 pre_up11 vss rppd w=0.5u l=500u
XRP4 pre_up11 pre_up10 vss rppd w=0.5u l=500u
XRP5 pre_up10 pre_up9 vss rppd w=0.5u l=500u
XRP6 pre_up9 pre_up8 vss rppd w=0.5u l=500u
XRP7 pre_up8 pre_up7 vss rppd w=0.5u l=500u
XRP8 pre_up7 pre_up6 vss rppd w=0.5u l=500u
XRP9 pre_up6 pre_up5 vss rppd w=0.5u l=500u
XRP10 pre_up5 pre_up4 vss rppd w=0.5u l=500u
XRP11 pre_up4 pre_up3 vss rppd w=0.5u l=500u
XRP12 pre_up3 pre_up2 vss rppd w=0.5u l=500u
XRP13 pre_up2 pre_up1 vss rppd w=0.5u l=500u
XRP14 pre_up1 pre vss rppd w=0.5u l=500u
XRP15 pre pre_dn12 vss rppd w=0.5u l=500u
XRP16 pre_dn12 pre_dn11 vss rppd w=0.5u l=500u
XRP17 pre_dn11 pre_dn10 vss rppd w=0.5u l=500u
XRP18 pre_dn10 pre_dn9 vss rppd w=0.5u l=500u
XRP19 pre_dn9 pre_dn8 vss rppd w=0.5u l=500u
XRP20 pre_dn8 pre_dn7 vss rppd w=0.5u l=500u
XRP21 pre_dn7 pre_dn6 vss rppd w=0.5u l=500u
XRP22 pre_dn6 pre_dn5 vss rppd w=0.5u l=500u
XRP23 pre_dn5 pre_dn4 vss rppd w=0.5u l=500u
XRP24 pre_dn4 pre_dn3 vss rppd w=0.5u l=500u
XRP25 pre_dn3 pre_dn2 vss rppd w=0.5u l=500u
XRP26 pre_dn2 pre_dn1 vss rppd w=0.5u l=500u
XRP27 pre_dn1 vss vss rppd w=0.5u l=500u
XCP pre vss cap_cmim w=52u l=52u                              ; 4.1 pF

* TAP gate
XMTN ref tap_on tap vss sg13_lv_nmos w=1u l=0.13u ng=1     ; about 1.6 kohm at 0.2 V, ss_cold
XMTP ref tap_on_n tap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends refsel
