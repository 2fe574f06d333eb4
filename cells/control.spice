.subckt control clk pd clr ret addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd vss

* ALWAYS-ON MODE DECODE
* These gates stay powered in power-down. No PMOS here is shorter than 0.25 um, because a 0.15 um
* pfet_01v8 leaks about 30 nA/um at ff_hot against under 1 pA/um at 0.25 um.
xipd pd pdb vdd vss inv wn=0.42 wp=0.42 l=0.5
xpds pdb pd_s vdd vss inv wn=0.84 wp=1.68 l=0.25
xicl clr clrb vdd vss inv wn=0.42 wp=0.42 l=0.5
xcls clrb clr_s vdd vss inv wn=0.42 wp=0.84 l=0.25
xallon_n pd clr allon_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xallon allon_n allon vdd vss inv wn=0.84 wp=1.68 l=0.25
xhdr pd ret hdr_on vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* REGULATOR ENABLE
* Set by RET with PD low, cleared by PD or by RDY once RET is low. Leaving retention the regulator
* holds VDDA until RDY.
xiret ret ret_n vdd vss inv wn=0.42 wp=0.42 l=0.5
xrets_n pdb ret rets_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xrets rets_n ret_s vdd vss inv wn=0.42 wp=0.42 l=0.5
xrdyc rdy ret_n rdy_clr_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xrclr pdb rdy_clr_n rclr vdd vss nand2 wn=0.42 wp=0.42 l=0.5
* The set is gated by the reset, so the reset has priority where their edges overlap by a gate, as
* on RET rising with RDY high and on PD rising in retention.
xset rets_n rclr reg_set vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xsr1 rclr flag_n reg_on vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xsr2 reg_set reg_on flag_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* bitline clamp request: every mode but active with RDY
xclreq hdr_on rdy clamp_req vdd vss nand2 wn=0.42 wp=0.42 l=0.5
* break before make: the clamp waits for the delayed request, precharge for its release
xcd1 clamp_req cd1 vdd vss inv wn=0.42 wp=0.42 l=1
xcd2 cd1 cd2 vdd vss inv wn=0.42 wp=0.42 l=1
xcd3 cd2 cd3 vdd vss inv wn=0.42 wp=0.42 l=1
xcd4 cd3 clamp_dly vdd vss inv wn=0.42 wp=0.42 l=1
xclo clamp_req clamp_dly blclamp_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xclb blclamp_n blclamp vdd vss inv wn=0.84 wp=1.68 l=0.25
xpok clamp_req clamp_dly prech_ok vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* PERIPHERY POWER GATE
* on in every mode but plain power-down; 60/0.25 keeps the drop under 30 mV at the write's peak
* current and leaks about 50 pA at ff_hot
xpgn pdb clr pg_on_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xpg vddp pg_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
* discharge: a gated periphery at VSS, not floating at a leakage level, keeps its outputs defined
xpgd vddp pg_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local decoupling for the read and write bursts, 2 pF
xcpd vddp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* INPUT LATCHES
* transparent while CLK is low, so the access starts from settled inputs at the rising edge
xck clk clkb vddp vss inv_n42p84
xck2 clkb clki vddp vss inv_n84p168
xla0 addr0 clkb a0 vddp vss dlatch
xla1 addr1 clkb a1 vddp vss dlatch
xla2 addr2 clkb a2 vddp vss dlatch
xla3 addr3 clkb a3 vddp vss dlatch
xlre re clkb re_l vddp vss dlatch
xlwe we clkb we_l vddp vss dlatch
xlc0 csel0 clkb c0 vddp vss dlatch
xlc1 csel1 clkb c1 vddp vss dlatch
xld0 din0 clkb d0 vddp vss dlatch
xld1 din1 clkb d1 vddp vss dlatch
xld2 din2 clkb d2 vddp vss dlatch
xld3 din3 clkb d3 vddp vss dlatch

* ACCESS PHASE
xrw re_l we_l rw_n vddp vss nor2_n42p168
xrwb rw_n rw vddp vss inv_n42p84
* prech_ok is active mode with RDY, taken after the clamp's release so no access overlaps it
xacc clki rw prech_ok acc_n vddp vss nand3_n126p84
xacb acc_n acc vddp vss inv_n84p168
* precharge off as soon as the access starts, and held on statically in idle cycles
xpre prech_ok acc_n pre_on_n vddp vss nand2_n84p84
xpreb pre_on_n pre_on vddp vss inv_n84p168
xpren pre_on pre_n vddp vss inv_n252p504
* wordlines follow the precharge release by two gate delays, and a read drops them as SAE fires so
* the bitlines split by no more than the sense needs
xwl1 acc sae_n wl_d1 vddp vss nand2_n84p84
xwl2 wl_d1 wlen vddp vss inv_n84p168

* write enable for the whole access phase of a write cycle
xwen clki we_l prech_ok wen_n vddp vss nand3_n126p84
xwenb wen_n wen vddp vss inv_n84p168

* column group select
xc0b c0 c0b vddp vss inv_n42p84
xc1b c1 c1b vddp vss inv_n42p84
xs0n c0b c1b s0n vddp vss nand2_n84p84
xs1n c0 c1b s1n vddp vss nand2_n84p84
xs2n c0b c1 s2n vddp vss nand2_n84p84
xs3n c0 c1 s3n vddp vss nand2_n84p84
xs0 s0n sel0 vddp vss inv_n42p84
xs1 s1n sel1 vddp vss inv_n42p84
xs2 s2n sel2 vddp vss inv_n42p84
xs3 s3n sel3 vddp vss inv_n42p84

* REPLICA TIMING
* The replica wordline runs through the same four gates as a decoded wordline (predecode NAND3, its
* allon NAND2, row NAND2, driver) into the load of a row, and two cell-like stacks discharge a
* replica bitline with the load of a real one. SAE fires when the replica crosses the detector's
* threshold, near VDD/2. The real bitlines then split by about 1.2 V at ss_cold, far more than the
* sense amplifier needs, so this timing costs read energy and access time but has wide margin.
xrw1 wlen vddp vddp rw1 vddp vss nand3_n126p84
xrw2 rw1 vddp rw2 vddp vss nand2_n84p84
xrw3 rw2 vddp rw3 vddp vss nand2_n84p84
xrw4 rw3 rwl vddp vss inv wn=1.5 wp=3
* 16 fF of wire and the gates of 32 access devices
crwl rwl vss 21f
* precharged outside every access, also while the real bitlines are clamped: left floating through
* a ramp it sank to mid-rail and its detector drew 5 uA
xrpre rbl acc vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the stacks: access 0.42/0.18 over a pull-down 0.84/0.15 held on, as in a cell storing a 0
xra0 rbl rwl rs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd0 rs0 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra1 rbl rwl rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd1 rs1 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the other fourteen cells of the replica column are off and only load it
xrl0 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl1 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl2 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl3 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl4 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl5 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl6 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl7 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl8 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl9 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl10 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl11 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl12 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl13 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire and the sense amplifier's input, as on a real bitline
crbl rbl vss 14f
xrdet rbl rfired vddp vss inv_n42p42
xrdetb rfired rbl_high vddp vss inv_n42p84
* SAE holds itself until the clock falls, because the replica stops near its threshold once the
* wordlines drop
xsaeh rbl_high sae_n fired vddp vss nand2_n84p84
xsae acc re_l fired sae_n vddp vss nand3_n126p84
xsaeb sae_n sae vddp vss inv_n168p336
.ends
