* bootstrap: bootstrapped NMOS sampling switch, VIN to TOP

* Every NMOS whose gate or drain reaches the boosted gate sits in one isolated p-well (well),
* which follows VIN while tracking, so no terminal pair sees much more than VDD.
.subckt bootstrap vin top sample vdd vss

* control phases
XMINVN sample_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u  ; fast rise of sample_b starts the gate discharge
XMINVP sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMDLN1 delay_mid sample_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMDLP1 delay_mid sample_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCDL delay_mid vss cap_cmim w=3u l=3u  ; 14 fF, delays the plate reset and swamps the edge kick
XMDLN2 plate_reset delay_mid vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDLP2 plate_reset delay_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* switch and its isolated well
XMSW top gate vin well sg13_lv_nmos w=1.5u l=0.13u  ; Ron 0.62 kohm at ss_cold (track), 0.25 nA off at ff_hot (droop)
XISO well vdd vss isolbox w=9u l=6u  ; switch and the NMOS below with bulk on well
XMWELLIN well gate vin well sg13_lv_nmos w=0.3u l=0.13u  ; well follows VIN while tracking
XMWELLOFF well plate_reset vss vss sg13_lv_nmos w=0.3u l=0.13u  ; well to VSS in hold
XMBOTIN boost_bottom gate vin well sg13_lv_nmos w=1u l=0.13u  ; plate to VIN, 1 kohm or less
XMKEEP turn_on gate boost_bottom well sg13_lv_nmos w=0.3u l=0.13u  ; holds the PMOS gate at VIN
XMCASC gate vdd gate_discharge well sg13_lv_nmos w=1u l=0.13u  ; limits VDS of the discharge device

* boost capacitor, top plate on the boosted node
XCB boost_top boost_bottom cap_cmim w=14u l=14u  ; 0.3 pF, 20 times the gate node load
XMCHARGE boost_top gate vdd boost_top sg13_lv_pmos w=1u l=0.13u  ; recharges CB in hold
XMON gate turn_on boost_top boost_top sg13_lv_pmos w=1u l=0.13u  ; CB onto the gate
XMBOTOFF boost_bottom plate_reset vss vss sg13_lv_nmos w=1u l=0.13u  ; CB bottom to VSS in hold

* turn-on and turn-off of the gate
XMSTART turn_on sample boost_bottom vss sg13_lv_nmos w=0.3u l=0.13u  ; first pull of the PMOS gate
XMSTOP turn_on sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMOFF gate_discharge sample_b vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
XWG gate vss cparasitic c=3f
XWT boost_top vss cparasitic c=3f
XWB boost_bottom vss cparasitic c=3f
.ends bootstrap
