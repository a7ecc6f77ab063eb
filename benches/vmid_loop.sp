* vmid_loop: phase margin of the vmid hold loop with the pulses' DC charge drawn from or pushed into vmid
.include harness.spice
.include ../spice/bias.spice
.include ../spice/scs.spice
.include ../spice/line_bias.spice
.include ../spice/combining_line.spice

* supplies
vsupply rail 0 {vdd}
vsupply_tx rail_tx 0 {vdd}
vbench vbench 0 {vdd}
xpackage rail vdda package
xpackage_tx rail_tx vddtx package

* static inputs
vhigh high_src 0 {vdd}
vlow low_src 0 0
xdrive_en high_src en vbench drive
xdrive_high high_src high vbench drive
xdrive_low low_src low vbench drive

* hold after calibration, opened at sense, which the level above ties to vmid
* The bias runs boosted so that its start latch is set whatever the operating point finds; ibias
* follows vbn_u, which sits at the reference voltage in both phases. A 0 V source in series with
* sense carries the injection, and since sense is a gate, -v(vmid)/v(sense) is the return ratio.
* The 1 TH and 1 F break of the stability bench gave a noisy response here once a load flowed.
xreference iref vbench reference
xbias vdda vddtx 0 en high iref vbn_u vbn vbp ibias bias_buffer bias_buffer bias
xhold vdda 0 en low ibias vmid sense line_bias
vinject sense vmid dc 0 ac 1

* the line with eight idle current sources at code 7, the comparator input, the antenna
xline n1 n2 n3 n4 n5 n6 n7 n8 vmid rfout 0 combining_line
rantenna rfout 0 50
xcomparator_input comparator_drain vmid comparator_tail 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcomparator_drain comparator_drain 0 {vdd}
vcomparator_tail comparator_tail 0 0.3
xtap1 vddtx 0 en high low high high high vbn vbp n1 scs
xtap2 vddtx 0 en high low high high high vbn vbp n2 scs
xtap3 vddtx 0 en high low high high high vbn vbp n3 scs
xtap4 vddtx 0 en high low high high high vbn vbp n4 scs
xtap5 vddtx 0 en high low high high high vbn vbp n5 scs
xtap6 vddtx 0 en high low high high high vbn vbp n6 scs
xtap7 vddtx 0 en high low high high high vbn vbp n7 scs
xtap8 vddtx 0 en high low high high high vbn vbp n8 scs

* the pulses' net charge as a DC current, through kit mirrors on the bench rail
* The drawn side stands for patterns whose signed magnitudes sum negative (about 47 fC a unit at
* 2 MHz, 5.3 uA with every tap negative at 7); the pushed side for the opposite sign.
idrawn_ref vbench drawn_gate dc 0
xdrawn_diode drawn_gate drawn_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrawn_mirror vmid drawn_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipushed_ref pushed_gate 0 dc 0
xpushed_diode pushed_gate pushed_gate vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpushed_mirror vmid pushed_gate vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* loads in uA, positive drawn from vmid, negative pushed into it
compose loads start=-6 stop=6 step=1
let count = length(loads)
let margins = vector(count)
let crossings = vector(count)
let levels = vector(count)
let started = vector(count)
let index = 0
while index < count
  let load = loads[index]
  if load > 0
    alter idrawn_ref dc = load * 1e-6
    alter ipushed_ref dc = 0
  else
    alter idrawn_ref dc = 0
    alter ipushed_ref dc = -load * 1e-6
  end
  op
  let started[index] = v(xbias.started) / v(vdda)
  let levels[index] = v(vmid) / v(vdda)

  * a measure that fails keeps its old value, so each starts from zero
  ac dec 50 1 10g
  let loop = -v(vmid) / v(sense)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  let crossing = 0
  let phase = 0
  meas ac crossing when loop_db=0
  meas ac phase find loop_phase at=crossing
  let margins[index] = 180 + phase
  let crossings[index] = crossing / 1e6
  if crossing <= 0
    let margins[index] = -1
  end
  let index = index + 1
end
print loads margins crossings levels started

* a bias whose start latch is not set, or a vmid that left mid-rail, was not in hold
let index = 0
while index < count
  if started[index] < 0.5
    let margins[index] = -1
  end
  if abs(levels[index] - 0.5) > 0.05
    let margins[index] = -1
  end
  let index = index + 1
end

let margin_pushed_6ua_deg = margins[0]
let margin_pushed_5ua_deg = margins[1]
let margin_pushed_4ua_deg = margins[2]
let margin_pushed_3ua_deg = margins[3]
let margin_pushed_2ua_deg = margins[4]
let margin_pushed_1ua_deg = margins[5]
let margin_drawn_1ua_deg = margins[7]
let margin_drawn_2ua_deg = margins[8]
let margin_drawn_3ua_deg = margins[9]
let margin_drawn_4ua_deg = margins[10]
let margin_drawn_5ua_deg = margins[11]
let margin_drawn_6ua_deg = margins[12]
print margin_pushed_6ua_deg margin_pushed_5ua_deg margin_pushed_4ua_deg
print margin_pushed_3ua_deg margin_pushed_2ua_deg margin_pushed_1ua_deg
print margin_drawn_1ua_deg margin_drawn_2ua_deg margin_drawn_3ua_deg
print margin_drawn_4ua_deg margin_drawn_5ua_deg margin_drawn_6ua_deg
.endc
.end
