.subckt array_supply vdd vss nbias pd clr hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off

* MODE DECODE
* Every gate here stays powered in power-down. At l=0.15 a 0.84 um pfet leaks tens of nA at
* ff_hot, so the gates use 0.5 um channels.
xinv_pd pd pd_n vdd vss inv l=0.5
xinv_clr clr clr_n vdd vss inv l=0.5
xnand_clear pd clr clear_n vdd vss nand2 l=0.5
xnand_exit hdr_on exit_arm pd_n exit_n vdd vss nand3 l=0.5
xnand_replica clear_n exit_n replica vdd vss nand2 l=0.5
xinv_replica replica replica_n vdd vss inv l=0.5
xnand_ramp pd_n hdr_on ramp_n vdd vss nand2 l=0.5
xinv_ramp ramp_n ramp vdd vss inv l=0.5
xnand_bias pd clr_n bias_on vdd vss nand2 l=0.5
xnor_release pd hdr_on release vdd vss nor2 l=0.5

* HEADER AND MILLER RAMP
* 2/0.5 header: about 90 uA fully on, a few pA off at ff_hot
xheader vdda header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.68 pF: with the drive sink sets the 10 us ramp at tt (VDDA slope = I/C)
xmiller header_gate vdda sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xdrive_switch header_gate ramp drive_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/8 mirror: about 0.12 uA, the ramp current
xdrive_sink drive_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE PRE-BIAS IN CLEAR
* Replica is 7 times the header. At its 2.4 uA the header conducts two to three times the
* ramp current, so VDDA steps up a little at the release rather than dipping. Both currents
* flow for the length of the clear.
* The switch sits at the replica's source, where it has the full gate drive. A switch at
* the drain would see a gate-source voltage near threshold and stall the pre-bias.
xreplica_supply replica_source replica_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica header_gate header_gate replica_source vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xreplica_switch header_gate replica replica_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4/1 mirror: about 2.4 uA pulls the gate from VDD to threshold in about 0.3 us; the short
* channel keeps the gate load on nbias small so the bias returns quickly after power-down
xreplica_sink replica_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE PRE-BIAS ON LEAVING RETENTION
* The gate rests at VDD through the hold. exit_arm is charged in retention and runs down in about
* 0.35 us once the header is enabled, and the replica pulls the gate towards threshold in that
* window while the regulator still holds VDDA. A longer window let the header run at the replica's
* current, and VDDA rose 0.5 V in 0.5 us. PD discharges exit_arm at once, so a key ramp never
* sees it.
* Charged by a copy of the release current, so it arms only after about 1 us of retention. A RET
* pulse in active mode left it armed, and the replica then pulled a fully on header's gate up to
* 1.15 V and kicked VDDA up to 200 mV above VDD.
* 0.42/6 against the 1/2 release diode: about 0.06 uA
xexit_set exit_arm release_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xexit_switch exit_arm hdr_on exit_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/4 mirror: about 0.2 uA
xexit_sink exit_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexit_reset exit_arm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.07 pF: with the sink, the pre-bias window
xexit_cap exit_arm vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* HEADER TURN-OFF
* Power-down raises the gate with about half the clamp current. VDDA then falls while the
* gate finishes its swing and never kicks above VDD. The Miller capacitor holds the header
* partly on through that 0.2 us descent, which costs about 6 pJ.
* 0.42/1: 6 to 17 uA over the corners
xoff_fast header_gate bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Retention entry raises the gate on a mirrored current, so the kick through the Miller
* capacitor stays below the retention sink.
xrelease_switch release_bias release release_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/4 mirror: about 0.47 uA
xrelease_sink release_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_diode release_bias release_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_park release_bias release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 6/2 against the 1/2 diode: about 2.8 uA into the gate. The Miller capacitor passes about
* 2.5 uA of it to VDDA, which the 5 uA retention sink outweighs.
xrelease_out header_gate release_bias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HEADER-OFF DETECTOR
* hdr_off rises once the header gate is within a few tens of mV of VDD, where its swing and so
* the kick through the Miller capacitor are over. The retention entry holds VDDA at the
* comparator's tap until then. The sensing device's gate sits on the release diode, one Vsg
* below VDD at 0.47 uA, and it carries the 0.05 uA sink only when the header gate is within
* about n Vt ln 10 of VDD. Outside an entry the release diode is parked at VDD and the node is
* reset.
* same 1/2 as the release diode, source on the header gate
xoff_sense off_sense release_bias header_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/8 mirror: about 0.05 uA
xoff_sink off_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_reset off_sense release_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_release release release_n vdd vss inv l=0.5
xinv_off1 off_sense off_sense_n vdd vss inv l=0.5
xinv_off2 off_sense_n hdr_off vdd vss inv l=0.5

* VDDA CLAMP
* The clamp comes on with PD but releases about 100 ns after PD falls, once the wordlines of
* the clear are down. Their fall couples the cell nodes and VDDA below ground otherwise, so a
* strong clamp holds VDDA through the clear and that delay.
xhold_set hold pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_switch hold pd_n hold_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/4 mirror: about 0.2 uA
xhold_sink hold_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 20 fF: with the 0.2 uA sink it gives the release delay
xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xnor_clamp pd hold clamp_n vdd vss nor2 l=0.5
xinv_clamp clamp_n clamp vdd vss inv l=0.5
* 0.42/2: 15 to 32 uA, about twice the power-down gate pull-up at every corner
xclamp vdda clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_strong hold bias_on strong_n vdd vss nand2 l=0.5
xinv_strong strong_n strong vdd vss inv l=0.5
* 24/0.15: about 12 mA, stiff against the wordline edges. The decoder's drivers drop all 16
* wordlines in about 0.3 ns as PD falls, which took VDDA to -95 mV through a 2 um clamp and, with
* the drawn array's coupling, to -75 mV at ff_hot through a 10 um one.
xclamp_strong vdda strong vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* BITLINE CLAMPS
* minimum devices: about 0.2 mA each, far more than 16 cells give up in a clear
xbl0 bl0 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl1 bl1 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl2 bl2 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl3 bl3 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl4 bl4 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl5 bl5 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl6 bl6 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl7 bl7 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl8 bl8 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl9 bl9 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl10 bl10 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl11 bl11 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl12 bl12 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl13 bl13 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl14 bl14 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl15 bl15 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb0 blb0 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb1 blb1 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb2 blb2 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb3 blb3 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb4 blb4 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb5 blb5 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb6 blb6 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb7 blb7 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb8 blb8 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb9 blb9 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb10 blb10 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb11 blb11 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb12 blb12 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb13 blb13 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb14 blb14 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb15 blb15 blclamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READY DETECTOR
* The sense device sits on VDDA with its gate one diode drop below VDD. It is ten times the
* reference diode at an equal current, so in subthreshold it trips when VDD - VDDA is n Vt ln(10),
* 35 to 60 mV below VDD set by temperature rather than by the supply.
xref_diode sense_bias sense_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, so the sense gate rises over about 0.1 us. A sharp step on this large gate made the
* solver show a false 1 V dip of VDDA at ff_hot with a 20 ns step limit.
xref_park sense_bias detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_switch sense_bias detect ref_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/4 mirror: about 0.2 uA reference
xref_sink ref_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 times the reference diode sets the trip offset
xsense sense sense_bias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsense_switch sense detect sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_sink sense_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_park sense detect_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold, so the latch sets early in the slow rise of the sense node
xinv_set1 sense set_n vdd vss inv wn=0.84 wp=0.42 l=0.5
xinv_set2 set_n set vdd vss inv l=0.5

* READY LATCH
* Set by the detector, cleared whenever the ramp condition drops. The detector is
* switched off once set.
xnor_state ramp_n state_n state vdd vss nor2 l=0.5
xnor_state_n set state state_n vdd vss nor2 l=0.5
xnor_detect ramp_n state detect vdd vss nor2 l=0.5
xinv_detect detect detect_n vdd vss inv l=0.5
xinv_rdy1 state rdy_n vdd vss inv l=0.5
xinv_rdy2 rdy_n rdy vdd vss inv l=0.5
.ends
