* Launch and strobe timing of a calibration step
.subckt timing_gate vdda vss en fast ref1g trig arm tx_en vsp line_in strobe
* Wire estimates at 0.1 fF/um: ref_n 20 um, launch and strobe_q 10 um, line_in and strobe_m 20 um, stage_out 15 um, strobe 20 um, replica outputs 6 um, mid taps 10 um

* ref1g entry
* ref1g on B, the input next to vss, so nothing is pumped while fast is low
xentry fast ref1g vss vss vdda vdda ref_n sky130_fd_sc_hd__nand2_1

* synchroniser, then matched launch and strobe flops
xsync_1 ref_n arm en vss vss vdda vdda sync_1 sky130_fd_sc_hd__dfrtp_1
xsync_2 ref_n sync_1 en vss vss vdda vdda sync_2 sky130_fd_sc_hd__dfrtp_1
xlaunch ref_n sync_2 en vss vss vdda vdda launch sky130_fd_sc_hd__dfrtp_1
xstrobe ref_n launch en vss vss vdda vdda strobe_q sky130_fd_sc_hd__dfrtp_1

* load balance of launch and strobe_q
* each output sees one flop input, one mux input and the replica's clock pins
xload_mux launch vss vss vss vss vdda vdda load_mux sky130_fd_sc_hd__mux2_1
xload_flop vss strobe_q vss vss vss vdda vdda load_flop sky130_fd_sc_hd__dfrtp_1
xload_tail vss strobe_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_reset_a vdda strobe_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_reset_b vdda strobe_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Launch delay. A copy of the comparator core decides on a fixed input step, so its delay
* follows the comparator's aperture, which grows 2.5 times from tt to ss at -40 C.
* core sizes as in timing_comparator
xreplica_inp replica_xa mid_high replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_inn replica_xb mid_low replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_tail replica_tail launch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_na replica_outa replica_outb replica_xa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_nb replica_outb replica_outa replica_xb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_pa replica_outa replica_outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_pb replica_outb replica_outa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_reset_a replica_outa launch vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_reset_b replica_outb launch vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 um pull-up where the comparator has 0.42, trims the launch path at tt
xreplica_set_p replica_set replica_outa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_set_n replica_set replica_outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_clear_p replica_clear replica_outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_clear_n replica_clear replica_outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replica input step about mid-rail, about 0.14 V. Only while fast is high, about 16 uA.
* Afterwards both taps rise to vdda and draw nothing, and the replica is idle because launch stays low.
* the step is the 8 um resistor's share of the divider, so the ratio holds at every corner
xmid_top vdda mid_high vss sky130_fd_pr__res_high_po w=0.35 l=50
xmid_step mid_high mid_low vss sky130_fd_pr__res_high_po w=0.35 l=8
xmid_bottom mid_low mid_switch vss sky130_fd_pr__res_high_po w=0.35 l=50
* under 0.5% of the divider
xmid_switch mid_switch fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF each against kickback, 1.3 ns to settle
xmid_cap_high mid_high vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmid_cap_low mid_low vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* matched muxes
* the launch mux follows the replica, so both muxes drive a stage 0 input and trig bypasses the replica
xmux_launch replica_set trig tx_en vss vss vdda vdda line_in sky130_fd_sc_hd__mux2_1
xmux_strobe strobe_q vss tx_en vss vss vdda vdda strobe_m sky130_fd_sc_hd__mux2_1

* strobe path: copy of the line's stage 0
xstage_n stage_mid strobe_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage_p stage_mid strobe_m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarve_a stage_source vsp vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xstarve_b stage_source vsp vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xswitch_p stage_out stage_mid stage_source vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_n stage_out stage_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the glitch and comparator dummies that t0 carries in the line
xstage_load_n stage_load stage_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage_load_p stage_load stage_out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage_load_comparator vdda stage_out vdda vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe buffer
* input as the line's stage 1, so the copy stage sees t0's load
xbuffer_1n buffer_1 stage_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_1p buffer_1 stage_out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hvt pull-up like the flop output that clocks the replica, so both clock edges move alike with temperature
xbuffer_2p strobe buffer_1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 10 fF of comparator clock and route
xbuffer_2n strobe buffer_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_ref_n ref_n vss 2f
cw_launch launch vss 1f
cw_strobe_q strobe_q vss 1f
cw_line_in line_in vss 2f
cw_strobe_m strobe_m vss 2f
cw_stage_out stage_out vss 1.5f
cw_strobe strobe vss 2f
cw_replica_outa replica_outa vss 0.6f
cw_replica_outb replica_outb vss 0.6f
cw_mid_high mid_high vss 1f
cw_mid_low mid_low vss 1f

.ends timing_gate
