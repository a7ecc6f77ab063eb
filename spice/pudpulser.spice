* pudpulser: whole transmitter
.subckt pudpulser vdda vddtx vss en clk ref1g trig iref sign7 sign6 sign5 sign4 sign3 sign2 sign1 sign0
+ mag23 mag22 mag21 mag20 mag19 mag18 mag17 mag16 mag15 mag14 mag13 mag12 mag11 mag10 mag9 mag8 mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0
+ rfout cal_done cal_code4 cal_code3 cal_code2 cal_code1 cal_code0

* calibration logic, whose done and code drive the pins too
xlogic vdda vss clk en early cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 arm cal_done half tx_en fast boost sar_logic

* bias and starving current
xbias vdda vss en boost iref vbn_u vbn vbp bias
xdac vdda vss en cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 half vbn_u vsp starve_dac

* trigger line and its timing loop
xgate vdda vss en fast ref1g trig arm tx_en vsp line_in strobe timing_gate
xline vdda vss vsp line_in t0 t1 t2 t3 t4 t5 t6 t7 t8 delay_line
xcomparator vdda vss t8 vmid strobe early timing_comparator
xmid vdda vss en fast vmid line_bias

* taps, tap k on line node k
xtap1 vdda vddtx vss vsp t1 sign0 tx_en mag2 mag1 mag0 vbn vbp n1 tap
xtap2 vdda vddtx vss vsp t2 sign1 tx_en mag5 mag4 mag3 vbn vbp n2 tap
xtap3 vdda vddtx vss vsp t3 sign2 tx_en mag8 mag7 mag6 vbn vbp n3 tap
xtap4 vdda vddtx vss vsp t4 sign3 tx_en mag11 mag10 mag9 vbn vbp n4 tap
xtap5 vdda vddtx vss vsp t5 sign4 tx_en mag14 mag13 mag12 vbn vbp n5 tap
xtap6 vdda vddtx vss vsp t6 sign5 tx_en mag17 mag16 mag15 vbn vbp n6 tap
xtap7 vdda vddtx vss vsp t7 sign6 tx_en mag20 mag19 mag18 vbn vbp n7 tap
xtap8 vdda vddtx vss vsp t8 sign7 tx_en mag23 mag22 mag21 vbn vbp n8 tap

xline_out n1 n2 n3 n4 n5 n6 n7 n8 vmid rfout vss combining_line
.ends pudpulser
