* trim_ladder: rppd divider from VREF with a 32-way tap tree and decoupled tap

.subckt trim_ladder vref tap trim4 trim3 trim2 trim1 trim0 vdd vss

* top resistor, 10 units of 32.7 kohm
* Units are 0.5 um wide to keep 595 kohm short. Their heads are 0.4% of a unit, so top and bottom track.
* rppd is lowest at res bcs and -40 C, where the ladder and refsel's precharge divider together
* draw 0.93 uA from VREF. That leaves margin under the 1 uA row.
XRT0 vref top0 vss rppd w=0.5u l=64.22u
XRT1 top0 top1 vss rppd w=0.5u l=64.22u
XRT2 top1 top2 vss rppd w=0.5u l=64.22u
XRT3 top2 top3 vss rppd w=0.5u l=64.22u
XRT4 top3 top4 vss rppd w=0.5u l=64.22u
XRT5 top4 top5 vss rppd w=0.5u l=64.22u
XRT6 top5 top6 vss rppd w=0.5u l=64.22u
XRT7 top6 top7 vss rppd w=0.5u l=64.22u
XRT8 top7 top8 vss rppd w=0.5u l=64.22u
XRT9 top8 n31 vss rppd w=0.5u l=64.22u

* trim segments, 338 ohm each with heads
* Segments are 2 um wide, so the heads (35 ohm, with their own tempco) stay 10% of a step
* and the span holds at both res corners.
XRS30 n31 n30 vss rppd w=2u l=2.35u
XRS29 n30 n29 vss rppd w=2u l=2.35u
XRS28 n29 n28 vss rppd w=2u l=2.35u
XRS27 n28 n27 vss rppd w=2u l=2.35u
XRS26 n27 n26 vss rppd w=2u l=2.35u
XRS25 n26 n25 vss rppd w=2u l=2.35u
XRS24 n25 n24 vss rppd w=2u l=2.35u
XRS23 n24 n23 vss rppd w=2u l=2.35u
XRS22 n23 n22 vss rppd w=2u l=2.35u
XRS21 n22 n21 vss rppd w=2u l=2.35u
XRS20 n21 n20 vss rppd w=2u l=2.35u
XRS19 n20 n19 vss rppd w=2u l=2.35u
XRS18 n19 n18 vss rppd w=2u l=2.35u
XRS17 n18 n17 vss rppd w=2u l=2.35u
XRS16 n17 n16 vss rppd w=2u l=2.35u
XRS15 n16 n15 vss rppd w=2u l=2.35u
XRS14 n15 n14 vss rppd w=2u l=2.35u
XRS13 n14 n13 vss rppd w=2u l=2.35u
XRS12 n13 n12 vss rppd w=2u l=2.35u
XRS11 n12 n11 vss rppd w=2u l=2.35u
XRS10 n11 n10 vss rppd w=2u l=2.35u
XRS9 n10 n9 vss rppd w=2u l=2.35u
XRS8 n9 n8 vss rppd w=2u l=2.35u
XRS7 n8 n7 vss rppd w=2u l=2.35u
XRS6 n7 n6 vss rppd w=2u l=2.35u
XRS5 n6 n5 vss rppd w=2u l=2.35u
XRS4 n5 n4 vss rppd w=2u l=2.35u
XRS3 n4 n3 vss rppd w=2u l=2.35u
XRS2 n3 n2 vss rppd w=2u l=2.35u
XRS1 n2 n1 vss rppd w=2u l=2.35u
XRS0 n1 n0 vss rppd w=2u l=2.35u

* bottom resistor, 8 units of 32.1 kohm
* Units are 1.2 um shorter than the top ones. That puts the nominal die's ideal trim
* code near 15.5 with the offsets of the reference switch and comparator included,
* which hold the ideal tap about 1.6 mV under VREF - 0.25 V.
XRB0 n0 bottom0 vss rppd w=0.5u l=63.04u
XRB1 bottom0 bottom1 vss rppd w=0.5u l=63.04u
XRB2 bottom1 bottom2 vss rppd w=0.5u l=63.04u
XRB3 bottom2 bottom3 vss rppd w=0.5u l=63.04u
XRB4 bottom3 bottom4 vss rppd w=0.5u l=63.04u
XRB5 bottom4 bottom5 vss rppd w=0.5u l=63.04u
XRB6 bottom5 bottom6 vss rppd w=0.5u l=63.04u
XRB7 bottom6 vss vss rppd w=0.5u l=63.04u

* trim complements, static, minimum size
XMN0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* tap tree
* Taps sit near 0.2 V and carry no DC current, so a small NMOS with VDD on its gate passes them.
* level 1, trim0
XMT0_0 first0 trim0_b n0 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_1 first0 trim0 n1 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_2 first1 trim0_b n2 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_3 first1 trim0 n3 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_4 first2 trim0_b n4 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_5 first2 trim0 n5 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_6 first3 trim0_b n6 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_7 first3 trim0 n7 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_8 first4 trim0_b n8 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_9 first4 trim0 n9 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_10 first5 trim0_b n10 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_11 first5 trim0 n11 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_12 first6 trim0_b n12 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_13 first6 trim0 n13 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_14 first7 trim0_b n14 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_15 first7 trim0 n15 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_16 first8 trim0_b n16 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_17 first8 trim0 n17 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_18 first9 trim0_b n18 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_19 first9 trim0 n19 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_20 first10 trim0_b n20 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_21 first10 trim0 n21 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_22 first11 trim0_b n22 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_23 first11 trim0 n23 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_24 first12 trim0_b n24 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_25 first12 trim0 n25 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_26 first13 trim0_b n26 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_27 first13 trim0 n27 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_28 first14 trim0_b n28 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_29 first14 trim0 n29 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_30 first15 trim0_b n30 vss sg13_lv_nmos w=0.3u l=0.13u
XMT0_31 first15 trim0 n31 vss sg13_lv_nmos w=0.3u l=0.13u
* level 2, trim1
XMT1_0 second0 trim1_b first0 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_1 second0 trim1 first1 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_2 second1 trim1_b first2 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_3 second1 trim1 first3 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_4 second2 trim1_b first4 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_5 second2 trim1 first5 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_6 second3 trim1_b first6 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_7 second3 trim1 first7 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_8 second4 trim1_b first8 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_9 second4 trim1 first9 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_10 second5 trim1_b first10 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_11 second5 trim1 first11 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_12 second6 trim1_b first12 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_13 second6 trim1 first13 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_14 second7 trim1_b first14 vss sg13_lv_nmos w=0.3u l=0.13u
XMT1_15 second7 trim1 first15 vss sg13_lv_nmos w=0.3u l=0.13u
* level 3, trim2
XMT2_0 third0 trim2_b second0 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_1 third0 trim2 second1 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_2 third1 trim2_b second2 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_3 third1 trim2 second3 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_4 third2 trim2_b second4 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_5 third2 trim2 second5 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_6 third3 trim2_b second6 vss sg13_lv_nmos w=0.3u l=0.13u
XMT2_7 third3 trim2 second7 vss sg13_lv_nmos w=0.3u l=0.13u
* level 4, trim3
XMT3_0 fourth0 trim3_b third0 vss sg13_lv_nmos w=0.3u l=0.13u
XMT3_1 fourth0 trim3 third1 vss sg13_lv_nmos w=0.3u l=0.13u
XMT3_2 fourth1 trim3_b third2 vss sg13_lv_nmos w=0.3u l=0.13u
XMT3_3 fourth1 trim3 third3 vss sg13_lv_nmos w=0.3u l=0.13u
* level 5, trim4
XMT4_0 tap trim4_b fourth0 vss sg13_lv_nmos w=0.3u l=0.13u
XMT4_1 tap trim4 fourth1 vss sg13_lv_nmos w=0.3u l=0.13u

* tap decoupling, 4 x 10.6 pF, at least 38 pF at cap bcs
XCD0 tap vss cap_cmim w=84u l=84u
XCD1 tap vss cap_cmim w=84u l=84u
XCD2 tap vss cap_cmim w=84u l=84u
XCD3 tap vss cap_cmim w=84u l=84u
.ends trim_ladder
