* cdac_switch: bottom-plate switches of the nine binary bits

* One bit: NMOS to VSS while dac is high, NMOS to VREF while it is low.
* VREF sits at mid rail, so a PMOS there has under 0.45 V of VSG and is left out. The VREF NMOS
* is drawn at 0.3 um because this kit's threshold falls with length, which gives the lowest
* Ron per width at ss_cold (5.8 kohm um against 17 kohm um at 0.13 um, VGS 0.63 V).
* The second inverter has a strong NMOS, so its threshold is low. VSS is then released before
* VREF closes and closed only after VREF has opened, which keeps the two switches from overlapping.
.subckt cdac_switch_leg plate dac vref vdd vss wsink=0.15u wsource=0.3u wna=0.15u wpa=0.3u wnb=0.3u wpb=0.15u

* drivers
XMNA gate_vref dac vss vss sg13_lv_nmos w={wna} l=0.13u
XMPA gate_vref dac vdd vdd sg13_lv_pmos w={wpa} l=0.13u
XMNB gate_vss gate_vref vss vss sg13_lv_nmos w={wnb} l=0.13u
XMPB gate_vss gate_vref vdd vdd sg13_lv_pmos w={wpb} l=0.13u

* switches
XMSINK plate gate_vss vss vss sg13_lv_nmos w={wsink} l=0.13u
XMSOURCE plate gate_vref vref vss sg13_lv_nmos w={wsource} l=0.3u
.ends cdac_switch_leg

.subckt cdac_switch b8 b7 b6 b5 b4 b3 b2 b1 b0 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd vss

* bit 8, 5.3 pF
* Ron is 0.9 kohm to VSS and 1.5 kohm to VREF at ss_cold. The dac_settle bench settled
* bit 8 to 0.25 LSB in 44 ns at ss_cold, against a 90 ns target.
XL8 b8 dac8 vref vdd vss cdac_switch_leg wsink=1u wsource=4u wna=0.6u wpa=1.2u wnb=0.6u wpb=0.3u

* bits 7 and 6 scaled with their capacitance
XL7 b7 dac7 vref vdd vss cdac_switch_leg wsink=0.5u wsource=2u wna=0.3u wpa=0.6u wnb=0.3u wpb=0.15u
XL6 b6 dac6 vref vdd vss cdac_switch_leg wsink=0.3u wsource=1u

* bits 5 to 0 at or near minimum width, still far faster than bit 8
XL5 b5 dac5 vref vdd vss cdac_switch_leg wsink=0.15u wsource=0.5u
XL4 b4 dac4 vref vdd vss cdac_switch_leg
XL3 b3 dac3 vref vdd vss cdac_switch_leg
XL2 b2 dac2 vref vdd vss cdac_switch_leg
XL1 b1 dac1 vref vdd vss cdac_switch_leg
XL0 b0 dac0 vref vdd vss cdac_switch_leg
.ends cdac_switch
