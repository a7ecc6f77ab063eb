* Bias for the starving DAC and the output current sources, boosted until calibration hands over

.subckt bias vdda vss en boost iref vbn_u vbn vbp

* Junction areas are ad = as = 0.29 W and pd = ps = 2 (W + 0.29) throughout.
* Wire loads at 0.1 fF per um: ref and pref 20 um, ref_boost and pref_boost 30 um, each boosted
* output to its gate 30 um, each output 10 um.

* The boosted twins run from en until boost falls, so they use the synchroniser cycles too.
* The falling edge of boost sets handed_over, which opens every pass gate and takes the twins
* off ref. Only en clears it, so a second boost pulse leaves the plain branches alone.
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xboost_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_p boost_b boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhandover boost_b vdda en vss vss vdda vdda handed_over sky130_fd_sc_hd__dfrtp_1
xactive en_b handed_over vss vss vdda vdda active sky130_fd_sc_hd__nor2_1
xactive_n active_b active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_p active_b active vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate_n late active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_p late active_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate_b_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_b_p late_b late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference input
* The series switch opens with en low, so the pin floats up and the bench source collapses.
xentry iref en ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_off ref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 uA a device, gm/ID 16 at L=0.5, small so that iref alone charges ref
xreference0 ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreference1 ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plain branches, 0.5 uA to pref from a series pair and 1 uA to vbp
xpref_sink_top pref ref pref_sink vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.5 nf=1 ad=0.1552 as=0.1552 pd=1.65 ps=1.65
xpref_sink_bottom pref_sink ref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.5 nf=1 ad=0.1552 as=0.1552 pd=1.65 ps=1.65
xvbp_sink vbp ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boosted branches, 20 copies of each plain device
* The pass gates are low-threshold, because ref and vbn_u sit near 0.75 V at ss, -40 C, where a
* regular gate barely conducts from a 1.71 V rail. vbn passes through a PMOS alone and vbp through
* an NMOS alone, so that once open each sees a reverse gate voltage. A full gate would leak enough
* at ff, 85 C to pull vbp towards its idle twin.
* The twins use m with mult, since only their aggregate has to match the plain device and the
* kit scales the mismatch of one draw by mult.
xref_pass_n ref active ref_boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_pass_p ref active_b ref_boost vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_boost_off ref_boost late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref_boost_top pref_boost ref_boost pref_boost_sink vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.5 nf=1 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 mult=20 m=20
xpref_boost_bottom pref_boost_sink ref_boost vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.5 nf=1 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 mult=20 m=20
xvbp_boost_sink vbp_boost ref_boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=20 m=20

* pref diode and its mirrors, 0.5 uA a device, gm/ID 12 at L=1
xpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_u_source0 vbn_u pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_u_source1 vbn_u pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_source0 vbn pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_source1 vbn pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_off pref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boosted twins
xpref_boost pref_boost pref_boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
xvbn_u_boost_source vbn_u_boost pref_boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40
xvbn_boost_source vbn_boost pref_boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40
xpref_boost_off pref_boost late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC unit diode, W=2 L=4 as two devices
xvbn_u0 vbn_u vbn_u vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_u1 vbn_u vbn_u vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbn_u_off vbn_u en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boosted twin, 20 uA
xvbn_u_boost vbn_u_boost vbn_u_boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40
xvbn_u_pass_n vbn_u active vbn_u_boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_u_pass_p vbn_u active_b vbn_u_boost vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn diode, 30 devices of L=0.15 in series at 1 uA, so that it sees the short-channel
* threshold of the current-source units and tracks them across corners
xvbn_stack0 vbn vbn vbn_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack1 vbn_stack1 vbn vbn_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack2 vbn_stack2 vbn vbn_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack3 vbn_stack3 vbn vbn_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack4 vbn_stack4 vbn vbn_stack5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack5 vbn_stack5 vbn vbn_stack6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack6 vbn_stack6 vbn vbn_stack7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack7 vbn_stack7 vbn vbn_stack8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack8 vbn_stack8 vbn vbn_stack9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack9 vbn_stack9 vbn vbn_stack10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack10 vbn_stack10 vbn vbn_stack11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack11 vbn_stack11 vbn vbn_stack12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack12 vbn_stack12 vbn vbn_stack13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack13 vbn_stack13 vbn vbn_stack14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack14 vbn_stack14 vbn vbn_stack15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack15 vbn_stack15 vbn vbn_stack16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack16 vbn_stack16 vbn vbn_stack17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack17 vbn_stack17 vbn vbn_stack18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack18 vbn_stack18 vbn vbn_stack19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack19 vbn_stack19 vbn vbn_stack20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack20 vbn_stack20 vbn vbn_stack21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack21 vbn_stack21 vbn vbn_stack22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack22 vbn_stack22 vbn vbn_stack23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack23 vbn_stack23 vbn vbn_stack24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack24 vbn_stack24 vbn vbn_stack25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack25 vbn_stack25 vbn vbn_stack26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack26 vbn_stack26 vbn vbn_stack27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack27 vbn_stack27 vbn vbn_stack28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack28 vbn_stack28 vbn vbn_stack29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_stack29 vbn_stack29 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boosted twin, 20 uA
xvbn_boost_stack0 vbn_boost vbn_boost vbn_boost_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack1 vbn_boost_stack1 vbn_boost vbn_boost_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack2 vbn_boost_stack2 vbn_boost vbn_boost_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack3 vbn_boost_stack3 vbn_boost vbn_boost_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack4 vbn_boost_stack4 vbn_boost vbn_boost_stack5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack5 vbn_boost_stack5 vbn_boost vbn_boost_stack6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack6 vbn_boost_stack6 vbn_boost vbn_boost_stack7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack7 vbn_boost_stack7 vbn_boost vbn_boost_stack8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack8 vbn_boost_stack8 vbn_boost vbn_boost_stack9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack9 vbn_boost_stack9 vbn_boost vbn_boost_stack10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack10 vbn_boost_stack10 vbn_boost vbn_boost_stack11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack11 vbn_boost_stack11 vbn_boost vbn_boost_stack12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack12 vbn_boost_stack12 vbn_boost vbn_boost_stack13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack13 vbn_boost_stack13 vbn_boost vbn_boost_stack14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack14 vbn_boost_stack14 vbn_boost vbn_boost_stack15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack15 vbn_boost_stack15 vbn_boost vbn_boost_stack16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack16 vbn_boost_stack16 vbn_boost vbn_boost_stack17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack17 vbn_boost_stack17 vbn_boost vbn_boost_stack18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack18 vbn_boost_stack18 vbn_boost vbn_boost_stack19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack19 vbn_boost_stack19 vbn_boost vbn_boost_stack20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack20 vbn_boost_stack20 vbn_boost vbn_boost_stack21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack21 vbn_boost_stack21 vbn_boost vbn_boost_stack22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack22 vbn_boost_stack22 vbn_boost vbn_boost_stack23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack23 vbn_boost_stack23 vbn_boost vbn_boost_stack24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack24 vbn_boost_stack24 vbn_boost vbn_boost_stack25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack25 vbn_boost_stack25 vbn_boost vbn_boost_stack26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack26 vbn_boost_stack26 vbn_boost vbn_boost_stack27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack27 vbn_boost_stack27 vbn_boost vbn_boost_stack28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack28 vbn_boost_stack28 vbn_boost vbn_boost_stack29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_boost_stack29 vbn_boost_stack29 vbn_boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbn_pass vbn active_b vbn_boost vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy takes back the charge that the pass device leaves on vbn
xvbn_dummy vbn active vbn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp diode, 16 devices of L=0.15 in series at 1 uA
xvbp_stack0 vbp_stack1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack1 vbp_stack2 vbp vbp_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack2 vbp_stack3 vbp vbp_stack2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack3 vbp_stack4 vbp vbp_stack3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack4 vbp_stack5 vbp vbp_stack4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack5 vbp_stack6 vbp vbp_stack5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack6 vbp_stack7 vbp vbp_stack6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack7 vbp_stack8 vbp vbp_stack7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack8 vbp_stack9 vbp vbp_stack8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack9 vbp_stack10 vbp vbp_stack9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack10 vbp_stack11 vbp vbp_stack10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack11 vbp_stack12 vbp vbp_stack11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack12 vbp_stack13 vbp vbp_stack12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack13 vbp_stack14 vbp vbp_stack13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack14 vbp_stack15 vbp vbp_stack14 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_stack15 vbp vbp vbp_stack15 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_off vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boosted twin, 20 uA
xvbp_boost_stack0 vbp_boost_stack1 vbp_boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack1 vbp_boost_stack2 vbp_boost vbp_boost_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack2 vbp_boost_stack3 vbp_boost vbp_boost_stack2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack3 vbp_boost_stack4 vbp_boost vbp_boost_stack3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack4 vbp_boost_stack5 vbp_boost vbp_boost_stack4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack5 vbp_boost_stack6 vbp_boost vbp_boost_stack5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack6 vbp_boost_stack7 vbp_boost vbp_boost_stack6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack7 vbp_boost_stack8 vbp_boost vbp_boost_stack7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack8 vbp_boost_stack9 vbp_boost vbp_boost_stack8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack9 vbp_boost_stack10 vbp_boost vbp_boost_stack9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack10 vbp_boost_stack11 vbp_boost vbp_boost_stack10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack11 vbp_boost_stack12 vbp_boost vbp_boost_stack11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack12 vbp_boost_stack13 vbp_boost vbp_boost_stack12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack13 vbp_boost_stack14 vbp_boost vbp_boost_stack13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack14 vbp_boost_stack15 vbp_boost vbp_boost_stack14 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_stack15 vbp_boost vbp_boost vbp_boost_stack15 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xvbp_boost_off vbp_boost late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbp_pass vbp active vbp_boost vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbp_dummy vbp active_b vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_ref ref vss 2f
cw_pref pref vss 2f
cw_ref_boost ref_boost vss 3f
cw_pref_boost pref_boost vss 3f
cw_vbn_u_boost vbn_u_boost vss 3f
cw_vbn_boost vbn_boost vss 3f
cw_vbp_boost vbp_boost vss 3f
cw_vbn_u vbn_u vss 1f
cw_vbn vbn vss 1f
cw_vbp vbp vss 1f

.ends bias
