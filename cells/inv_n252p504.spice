.subckt inv_n252p504 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ twice the NMOS for even rise and fall
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ six times the minimum for the precharge gates of 16 columns
.ends
