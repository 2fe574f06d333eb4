.subckt control clk pd clr ret addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd vss

* ALWAYS-ON MODE DECODE
* Long channels keep these gates under a nanoampere at ff_hot; they are the only logic left powered in
* power-down.
xipd pd pdb vdd vss inv wn=0.42 wp=0.42 l=0.5
xpds pdb pd_s vdd vss inv wn=0.84 wp=1.68 l=0.15
xicl clr clrb vdd vss inv wn=0.42 wp=0.42 l=0.5
xcls clrb clr_s vdd vss inv wn=0.42 wp=0.84 l=0.15
xallon_n pd clr allon_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xallon allon_n allon vdd vss inv wn=0.84 wp=1.68 l=0.15
xhdr pd ret hdr_on vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* retention entry and the make-before-break exit: reg_on is set by ret and cleared only by rdy or pd,
* so the regulator holds VDDA until the header has ramped it past the code
xrets_n pd ret rets_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xrets rets_n ret_s vdd vss inv wn=0.42 wp=0.42 l=0.5
xrclr pd rdy rclr_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xrclrb rclr_n rclr vdd vss inv wn=0.42 wp=0.42 l=0.5
xsr1 rclr flag_n reg_on vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xsr2 ret_s reg_on flag_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* bitline clamp request: every mode but active with RDY
xclreq hdr_on rdy clamp_req vdd vss nand2 wn=0.42 wp=0.42 l=0.5
* break before make: the clamp waits for the delayed request, precharge for its release
xcd1 clamp_req cd1 vdd vss inv wn=0.42 wp=0.42 l=1
xcd2 cd1 cd2 vdd vss inv wn=0.42 wp=0.42 l=1
xcd3 cd2 cd3 vdd vss inv wn=0.42 wp=0.42 l=1
xcd4 cd3 clamp_dly vdd vss inv wn=0.42 wp=0.42 l=1
xclo clamp_req clamp_dly blclamp_n vdd vss nand2 wn=0.42 wp=0.42 l=0.5
xclb blclamp_n blclamp vdd vss inv wn=0.84 wp=1.68 l=0.15
xpok clamp_req clamp_dly prech_ok vdd vss nor2 wn=0.42 wp=0.84 l=0.5

* PERIPHERY POWER GATE
* on in every mode but plain power-down; 40 um keeps the drop under 30 mV at the write's peak current
xpgn pdb clr pg_on_n vdd vss nor2 wn=0.42 wp=0.84 l=0.5
xpg vddp pg_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* local decoupling for the read and write bursts, 2 pF
xcpd vddp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* INPUT LATCHES
* transparent while CLK is low, so the access starts from settled inputs at the rising edge
xck clk clkb vddp vss inv
xck2 clkb clki vddp vss inv wn=0.84 wp=1.68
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
xrw re_l we_l rw_n vddp vss nor2
xrwb rw_n rw vddp vss inv
* prech_ok is active mode with RDY, taken after the clamp's release so no access overlaps it
xacc clki rw prech_ok acc_n vddp vss nand3
xacb acc_n acc vddp vss inv wn=0.84 wp=1.68
* precharge off as soon as the access starts, and held on statically in idle cycles
xpre prech_ok acc_n pre_on_n vddp vss nand2
xpreb pre_on_n pre_on vddp vss inv wn=0.84 wp=1.68
xpren pre_on pre_n vddp vss inv wn=2.52 wp=5.04
* wordlines follow the precharge release by two gate delays
xwl1 acc wl_d1 vddp vss inv
xwl2 wl_d1 wlen vddp vss inv wn=0.84 wp=1.68

* write enable for the whole access phase of a write cycle
xwen clki we_l prech_ok wen_n vddp vss nand3
xwenb wen_n wen vddp vss inv wn=0.84 wp=1.68

* column group select
xc0b c0 c0b vddp vss inv
xc1b c1 c1b vddp vss inv
xs0n c0b c1b s0n vddp vss nand2
xs1n c0 c1b s1n vddp vss nand2
xs2n c0b c1 s2n vddp vss nand2
xs3n c0 c1 s3n vddp vss nand2
xs0 s0n sel0 vddp vss inv
xs1 s1n sel1 vddp vss inv
xs2 s2n sel2 vddp vss inv
xs3 s3n sel3 vddp vss inv

* REPLICA TIMING
* A replica bitline with the load of a real one is discharged by four cell-like stacks from a
* replica wordline, so SAE fires when a real bitline has split by about a quarter of the replica's
* swing, at every corner.
xrwl wlen rwl_n vddp vss inv
xrwld rwl_n rwl vddp vss inv wn=0.84 wp=1.68
crwl rwl vss 16f
xrpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the stacks: access 0.42/0.18 over a pull-down 0.84/0.15 held on, as in a cell storing a 0
xra0 rbl rwl rs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd0 rs0 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra1 rbl rwl rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd1 rs1 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra2 rbl rwl rs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd2 rs2 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra3 rbl rwl rs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd3 rs3 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the other twelve cells of the replica column are off and only load it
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
* estimated wire and the sense amplifier's input, as on a real bitline
crbl rbl vss 14f
xrdet rbl rfired vddp vss inv wn=0.42 wp=0.42
xsae acc re_l rfired sae_n vddp vss nand3
xsaeb sae_n sae vddp vss inv wn=1.68 wp=3.36
.ends
