.subckt retention vdd vss vref nbias reg_on ret code0 code1 code2 code3 code4 vdda hdr_off

* REFERENCE STRING
* Every segment is the same 9 kohm unit, 1.41 um wide for 1 mV at 3 sigma, so head and body
* track over temperature. 50 units of 16 mV span VREF at 1.8 uA. Quarter units are four in parallel.
* Bottom 6.25 units to tap 0 (100 mV), taps 0 to 34 one unit apart, 9.75 units to VREF
xrb0 sbot sb1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrb1 sb1 sb2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrb2 sb2 sb3 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrb3 sb3 sb4 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrb4 sb4 sb5 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrb5 sb5 sb6 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrbq0 sb6 s0 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrbq1 sb6 s0 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrbq2 sb6 s0 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrbq3 sb6 s0 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs0 s0 s1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs1 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs2 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs3 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs4 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs5 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs6 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs7 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs8 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs9 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs10 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs11 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs12 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs13 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs14 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs15 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs16 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs17 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs18 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs19 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs20 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs21 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs22 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs23 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs24 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs25 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs26 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs27 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs28 s28 s29 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs29 s29 s30 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs30 s30 s31 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs31 s31 s32 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs32 s32 s33 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrs33 s33 s34 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt0 s34 st1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt1 st1 st2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt2 st2 st3 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt3 st3 st4 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt4 st4 st5 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt5 st5 st6 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt6 st6 st7 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt7 st7 st8 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrt8 st8 st9 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq0_0 st9 stq1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq0_1 st9 stq1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq0_2 st9 stq1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq0_3 st9 stq1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq1_0 stq1 stq2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq1_1 stq1 stq2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq1_2 stq1 stq2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq1_3 stq1 stq2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq2_0 stq2 vref vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq2_1 stq2 vref vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq2_2 stq2 vref vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrtq2_3 stq2 vref vss sky130_fd_pr__res_high_po w=1.41 l=37.8

* String switch, 0.3 mV drop at 1.8 uA and long enough to block VREF in power-down
xnstr sbot reg_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CODE INVERTERS
* Long channel for low power-down leakage
xic0 code0 code0_n vdd vss inv l=0.5
xic1 code1 code1_n vdd vss inv l=0.5
xic2 code2 code2_n vdd vss inv l=0.5
xic3 code3 code3_n vdd vss inv l=0.5
xic4 code4 code4_n vdd vss inv l=0.5

* TAP MUX
* Minimum switches, since they carry no DC current
xma0_0a ma0_0 code0_n s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_0b ma0_0 code0 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_1a ma0_1 code0_n s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_1b ma0_1 code0 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_2a ma0_2 code0_n s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_2b ma0_2 code0 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_3a ma0_3 code0_n s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_3b ma0_3 code0 s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_4a ma0_4 code0_n s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_4b ma0_4 code0 s9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_5a ma0_5 code0_n s10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_5b ma0_5 code0 s11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_6a ma0_6 code0_n s12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_6b ma0_6 code0 s13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_7a ma0_7 code0_n s14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_7b ma0_7 code0 s15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_8a ma0_8 code0_n s16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_8b ma0_8 code0 s17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_9a ma0_9 code0_n s18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_9b ma0_9 code0 s19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_10a ma0_10 code0_n s20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_10b ma0_10 code0 s21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_11a ma0_11 code0_n s22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_11b ma0_11 code0 s23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_12a ma0_12 code0_n s24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_12b ma0_12 code0 s25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_13a ma0_13 code0_n s26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_13b ma0_13 code0 s27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_14a ma0_14 code0_n s28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_14b ma0_14 code0 s29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_15a ma0_15 code0_n s30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0_15b ma0_15 code0 s31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_0a ma1_0 code1_n ma0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_0b ma1_0 code1 ma0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_1a ma1_1 code1_n ma0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_1b ma1_1 code1 ma0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_2a ma1_2 code1_n ma0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_2b ma1_2 code1 ma0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_3a ma1_3 code1_n ma0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_3b ma1_3 code1 ma0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_4a ma1_4 code1_n ma0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_4b ma1_4 code1 ma0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_5a ma1_5 code1_n ma0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_5b ma1_5 code1 ma0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_6a ma1_6 code1_n ma0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_6b ma1_6 code1 ma0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_7a ma1_7 code1_n ma0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1_7b ma1_7 code1 ma0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_0a ma2_0 code2_n ma1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_0b ma2_0 code2 ma1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_1a ma2_1 code2_n ma1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_1b ma2_1 code2 ma1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_2a ma2_2 code2_n ma1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_2b ma2_2 code2 ma1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_3a ma2_3 code2_n ma1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2_3b ma2_3 code2 ma1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3_0a ma3_0 code3_n ma2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3_0b ma3_0 code3 ma2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3_1a ma3_1 code3_n ma2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3_1b ma3_1 code3 ma2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma4_0a tap code4_n ma3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma4_0b tap code4 ma3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR MUX, 3 codes above the selected tap
* Minimum switches, since they carry no DC current
xmb0_0a mb0_0 code0_n s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_0b mb0_0 code0 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_1a mb0_1 code0_n s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_1b mb0_1 code0 s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_2a mb0_2 code0_n s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_2b mb0_2 code0 s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_3a mb0_3 code0_n s9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_3b mb0_3 code0 s10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_4a mb0_4 code0_n s11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_4b mb0_4 code0 s12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_5a mb0_5 code0_n s13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_5b mb0_5 code0 s14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_6a mb0_6 code0_n s15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_6b mb0_6 code0 s16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_7a mb0_7 code0_n s17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_7b mb0_7 code0 s18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_8a mb0_8 code0_n s19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_8b mb0_8 code0 s20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_9a mb0_9 code0_n s21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_9b mb0_9 code0 s22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_10a mb0_10 code0_n s23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_10b mb0_10 code0 s24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_11a mb0_11 code0_n s25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_11b mb0_11 code0 s26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_12a mb0_12 code0_n s27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_12b mb0_12 code0 s28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_13a mb0_13 code0_n s29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_13b mb0_13 code0 s30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_14a mb0_14 code0_n s31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_14b mb0_14 code0 s32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_15a mb0_15 code0_n s33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0_15b mb0_15 code0 s34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_0a mb1_0 code1_n mb0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_0b mb1_0 code1 mb0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_1a mb1_1 code1_n mb0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_1b mb1_1 code1 mb0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_2a mb1_2 code1_n mb0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_2b mb1_2 code1 mb0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_3a mb1_3 code1_n mb0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_3b mb1_3 code1 mb0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_4a mb1_4 code1_n mb0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_4b mb1_4 code1 mb0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_5a mb1_5 code1_n mb0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_5b mb1_5 code1 mb0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_6a mb1_6 code1_n mb0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_6b mb1_6 code1 mb0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_7a mb1_7 code1_n mb0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1_7b mb1_7 code1 mb0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_0a mb2_0 code2_n mb1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_0b mb2_0 code2 mb1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_1a mb2_1 code2_n mb1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_1b mb2_1 code2 mb1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_2a mb2_2 code2_n mb1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_2b mb2_2 code2 mb1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_3a mb2_3 code2_n mb1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2_3b mb2_3 code2 mb1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3_0a mb3_0 code3_n mb2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3_0b mb3_0 code3 mb2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3_1a mb3_1 code3_n mb2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3_1b mb3_1 code3 mb2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4_0a tap2 code4_n mb3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4_0b tap2 code4 mb3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* Every mirror is ratioed to the bias cell's 4/4 diode at 1 uA, at its own L
xnbr pbias nbias nbr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xnbre nbr reg_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbr pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching the tail and bias copies
xpbru pbias reg_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-ups are minimum devices

* Cascode bias from a replica of the output branch. The replica puts 1 uA into three resistor
* units, so the folding nodes sit at three units' drop and each one-unit sink carries 3 uA:
* 2 uA from the pair and 1 uA through the cascode.
xpcb vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xncb vcasn vcasn crep vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same size and current as a cascode
xrcb0 crep crep1 vss sky130_fd_pr__res_high_po w=1.41 l=143 $ three sink units, 100 kohm
xrcb1 crep1 crep2 vss sky130_fd_pr__res_high_po w=1.41 l=143
xrcb2 crep2 vss vss sky130_fd_pr__res_high_po w=1.41 l=143

* OTA
* The pair carries two thirds of each folding sink and the cascodes and load mirror only 1 uA,
* so their mismatch is small against the pair's.
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA tail
* Pair 400 um a side, 1.3 mV sigma for the pair. The bulk is at VDD to lift the tail, because
* the pair needs some drain-source voltage above the 0.1 V folding nodes at code 0.
xpinf f1 sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=16 ad=116 as=116 pd=800.58 ps=800.58
xpinr f2 oref tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=16 ad=116 as=116 pd=800.58 ps=800.58
* The folding sinks are resistors. Transistors at 0.1 V would sit in weak inversion and add offset.
xrf1 f1 vss vss sky130_fd_pr__res_high_po w=1.41 l=143 $ 33 kohm, 3 uA
xrf2 f2 vss vss sky130_fd_pr__res_high_po w=1.41 l=143
* A cascode's threshold error moves its folding node and so the sink current, which refers to
* the input nearly one to one, so the cascodes are as large as the pair allows.
xnc1 ld vcasn f1 vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 uA
xnc2 gate vcasn f2 vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Load mirror degenerated by 100 mV, a third of its gm left, so its mismatch stays small
xpl1 ld ld ls1 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpl2 gate ld ls2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrl1a vdd ls1a vss sky130_fd_pr__res_high_po w=1.41 l=143 $ three units, 100 kohm
xrl1b ls1a ls1b vss sky130_fd_pr__res_high_po w=1.41 l=143
xrl1c ls1b ls1 vss sky130_fd_pr__res_high_po w=1.41 l=143
xrl2a vdd ls2a vss sky130_fd_pr__res_high_po w=1.41 l=143
xrl2b ls2a ls2b vss sky130_fd_pr__res_high_po w=1.41 l=143
xrl2c ls2b ls2 vss sky130_fd_pr__res_high_po w=1.41 l=143

* OTA REFERENCE
* While the sink runs, the OTA's reference is the comparator's tap, three codes up, and the loop
* holds VDDA there against the sink. Afterwards the reference decays to the code through 167 kohm
* and 0.65 pF plus the tap's own resistance (0.2 to 0.3 us), slower than the bleeder can lower
* VDDA, so the loop stays linear. With VDDA above the reference and the pass device off, the
* Miller capacitor would carry VDDA up with the gate.
xmpre oref sinking tap2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrw oref sinking_n rw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the string unloaded while the sink runs
xrw0 rw0 rw1 vss sky130_fd_pr__res_high_po w=1.41 l=143 $ five units
xrw1 rw1 rw2 vss sky130_fd_pr__res_high_po w=1.41 l=143
xrw2 rw2 rw3 vss sky130_fd_pr__res_high_po w=1.41 l=143
xrw3 rw3 rw4 vss sky130_fd_pr__res_high_po w=1.41 l=143
xrw4 rw4 tap vss sky130_fd_pr__res_high_po w=1.41 l=143
xcref oref vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* Sense line to the OTA, one square, so a testbench can open the loop here
xrsense vdda sense vss sky130_fd_pr__res_high_po w=1.41 l=1

* PASS DEVICE AND COMPENSATION
* At 3 uA the 2/0.5 pass device puts its gate within a few tens of mV of the mirror diode,
* which matches the cascodes' drain voltages and cancels most of the systematic offset.
xpass vdda gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgu gate reg_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass off outside retention
* Miller compensation on the pass gate with a 67 kohm zero resistor. A capacitor on the folding
* node made the cascode, gate and pass device a second loop that rang near 20 MHz at no load.
xcc vdda ccm sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrz0 ccm rz1 vss sky130_fd_pr__res_high_po w=1.41 l=143 $ two units
xrz1 rz1 gate vss sky130_fd_pr__res_high_po w=1.41 l=143

* BLEEDER
xnble vdda ret nbl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the bleeder still runs at 0.1 V
* Half-size dummies on ret_n take back the channel charge that the bleeder and sink switches
* dump on VDDA as RET falls. Without them VDDA fell 14 mV under code 0 within 2 ns of the exit.
xnble_dummy vdda ret_n vdda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbl nbl nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA keeps the pass device in its working range at no load

* ENTRY COMPARATOR
* Enabled by reg_on rather than RET, so it still runs from an exit until RDY. Started with RET, it
* needed 0.2 us to set done after a short RET low or an early re-entry, and the full sink ran that
* long from a VDDA already under the tap.
xnkr kbias nbias nkr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xnkre nkr reg_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr kbias kbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tail is twice this diode
xpkru kbias reg_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkt ktail kbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA tail for a short decision delay
xpka cmp vdda ktail ktail sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low source voltage at code 31 and 1.62 V
xpkb kd tap2 ktail ktail sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnkd kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load for a fast output
xnko cmp kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkp cmp reg_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reads above while disabled
* Logic is long channel for low power-down leakage
xir ret ret_n vdd vss inv l=0.5
xirg reg_on reg_on_n vdd vss inv l=0.5
xia cmp above vdd vss inv_n42p84_l35

* ENTRY LATCH
* done sets when VDDA first falls below the comparator's tap and holds for the rest of the hold,
* because the sink's own switching and the regulator's first overshoot would otherwise retrigger it
xld above done_n done vdd vss nand2_n84p84_l35
xldn ret done done_n vdd vss nand2_n84p84_l35

* ENTRY HOLD
* The header's slow turn-off kicks VDDA up through its Miller capacitor after RET rises, so the
* loop holds VDDA at the comparator's tap until array_supply reports the header gate at VDD,
* and only then walks down to the code.
xfin done hdr_off fin_n vdd vss nand2_n84p84_l35
xsk ret fin_n sinking_n vdd vss nand2_n84p84_l35
xskb sinking_n sinking vdd vss inv_n42p84_l35
xtie ret_n done tie vdd vss nor2_n42p168_l35

* GATE PRE-BIAS IN ENTRY
* Until VDDA first reaches the comparator's tap, the pass gate is tied to an 8x replica diode fed
* 6 uA, which outweighs the OTA's 3 uA pull-up. The gate then sits at the pass device's threshold,
* neither dragged on by VDDA through the Miller capacitor nor parked at VDD, from where its fall
* would kick VDDA down when the loop takes over.
xprep pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the pass device
xprs gate tie pbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS: the gate sits near 0.7 V, where a PMOS switch is off
xnpre pbn ret npb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpro npb1 done_n npb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpb npb2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 uA

* ENTRY SINK
* 5 uA pulls VDDA down until it first reaches the comparator's tap. The sink then fades out
* rather than stopping: its gate is cut from nbias and run down by 0.05 uA, so the current falls
* by e in about 0.3 us and the loop, now holding VDDA at that tap, follows it linearly. A step of
* a few uA on VDDA's 1 to 2 pF would throw the loop out of its range.
xnske vdda ret nsk1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps the sink saturated down to 0.15 V
xnske_dummy vdda ret_n vdda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charge compensation, as for the bleeder
xnsk nsk1 nsg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xnsgon nsg tie nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsgoff nsg done ndis vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndis ndis nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.05 uA
xnsgr nsg ret_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off outside retention, not floating

.ends
