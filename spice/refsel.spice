* refsel: VREF or TAP onto the preamp reference input

.subckt refsel vref tap refsel ref vdd vss

* select complement
XMIN refsel_n refsel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP refsel_n refsel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VREF gate, on for refsel = 1
* At 0.45 V both devices sit near threshold at ss_cold, so the NMOS carries the
* gate. Its 0.3 um channel has a lower threshold than minimum length.
XMVN ref refsel vref vss sg13_lv_nmos w=3u l=0.3u ng=1       ; 1.8 kohm at 0.45 V, ss_cold
XMVP ref refsel_n vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; minimum, keeps ref capacitance low

* TAP gate, on for refsel = 0
XMTN ref refsel_n tap vss sg13_lv_nmos w=1u l=0.13u ng=1     ; about 1.6 kohm at 0.2 V, ss_cold
XMTP ref refsel tap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends refsel
