* Mid-rail for the combining line and the comparator, strong during calibration, then held by a loop

* sense is the error amplifier's input. The level above ties it to vmid at the bypass capacitor; the
* stability bench opens it to read the loop gain.
.subckt line_bias vdda vss en fast ibias vmid sense

* Junction areas are ad = as = 0.29 W and pd = ps = 2 (W + 0.29) throughout.
* Wire loads at 0.1 fF per um: vmid 100 um across the bypass capacitor, the arm ends, pbias and
* nbias 20 um each, half and the two output gates 10 um each.

* control
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p en_b en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fast_b drives 0.6 pF of switch gate, so both switches open within about 100 ps
xfast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_p fast_b fast vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfast_buffer_n fast_on fast_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_buffer_p fast_on fast_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strong mode, two equal arms meeting at vmid
* 580 ohm and a 19 ohm switch an arm, for 1.5 mA while fast is high. In power-down vmid sits at vdda,
* and the arms must bring it and the 40 pF on it to within 5 mV of mid-rail by 160 ns after en at ss,
* -40 C with res high, of which fast takes the first 64 ns.
* The PMOS switch has L=0.25, because at L=0.15 it would leak 0.7 uA at ff, 85 C.
xtop_switch top fast_b vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=1 ad=87 as=87 pd=600.6 ps=600.6
xtop vmid top vss sky130_fd_pr__res_high_po w=1.41 l=1.3
xbottom vmid bottom vss sky130_fd_pr__res_high_po w=1.41 l=1.3
xbottom_switch bottom fast_on vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* power-down
* vmid is pulled to vdda, where the switches' leakage would take it anyway within microseconds, so
* the supply current is at its final value at once after en falls. L=0.18 keeps its own leakage into
* vmid under 1 nA at ff, 85 C while en is high.
xpowerdown vmid en vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference, the ibias sink of bias through two PMOS diodes
* About 0.2 uA, 0.27 uA at ff. The upper diode is the gate of every PMOS mirror, the lower one
* sets the gate of the floating PMOS.
* The class-AB loops below match by count of unit devices: lvt W=0.42, L=1 for PMOS and L=0.15
* for NMOS, but for the sourcing device of the output pair. The short NMOS gives sink_gate about
* 12 Mohm, which keeps the pole there above the loop's crossing while the sink carries a load.
xreference_upper pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6
xreference_lower ibias ibias pbias pbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=24 m=24
xreference_off pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS reference, one PMOS unit into two stacked diodes
xnbias_source float_n_gate pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias_upper float_n_gate float_n_gate nbias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6
xnbias_lower nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vdda/2 from two equal PMOS diodes, each in its own well
* Regular devices of L=20 keep the divider at 3 nA (16 nA at ff), so half is a slow node. It
* follows vmid while fast is high, so the hold starts where the strong mode left it, and a
* half-size dummy takes back the charge that the track switch leaves on it.
xhalf_switch half_top en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_upper half half half_top half_top sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_lower vss vss half half sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_track half fast vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalf_dummy half fast_b half vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* error amplifier, sense against half, output on source_gate
* The tail has its own L=1 mirror, because the amplifier's output pole follows the tail and an
* L=0.15 mirror of nbias varies 3.5 times over the corners. It gives 110, 150 and 200 nA at ss, tt
* and ff. The L=0.7 loads hold the gain near 27 under load, which the 6 uA step needs.
xtail_source tail_gate pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_off tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3
xinput_sense amplifier_mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_half source_gate half tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_diode amplifier_mirror amplifier_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xload_out source_gate amplifier_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2

* class-AB control, one unit of current from source_gate down to sink_gate through the floating pair
* Each output gate sits one diode below its stack. The lower diodes are doubled, so the output pair
* rests near 0.1 uA (70 nA at ss, 150 nA at ff), and the idle side keeps about half of that while
* the other carries the load.
xfloat_source source_gate pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloat_p sink_gate ibias source_gate source_gate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloat_n source_gate float_n_gate sink_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloat_sink sink_gate nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output pair
* Each side sits on a switch that is open while fast is high, so the pair cannot fight the strong
* arms and its gates settle before hold begins.
* The load sets the gm of the side that carries it, and with it the loop's crossing, so each side
* is degenerated: the PMOS by its switch (23 kohm at 6 uA), the NMOS by 56 kohm of poly, which
* unlike a long switch keeps its value from -40 to 85 C.
* The sourcing PMOS is a single L=0.5 unit, because its gate is the amplifier's output node and
* under load its inversion charge sets that pole, which must stay well above the crossing (2.7 MHz
* against 1.2 MHz with 6 uA drawn at tt).
xsource vmid source_gate source_switched vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_switch source_switched fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink vmid sink_gate sink_switched vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xsink_degeneration sink_switched sink_resistor vss sky130_fd_pr__res_high_po w=0.35 l=55
xsink_switch sink_resistor fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_off source_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_off sink_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass, 30 pF is 1.3 ohm at 4 GHz against the 50 ohm back termination
* It is also the dominant pole of the hold loop.
xbypass vmid vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* wire estimates
cw_vmid vmid vss 10f
cw_top top vss 2f
cw_bottom bottom vss 2f
cw_pbias pbias vss 2f
cw_nbias nbias vss 2f
cw_tail_gate tail_gate vss 2f
cw_half half vss 1f
cw_source_gate source_gate vss 1f
cw_sink_gate sink_gate vss 1f

.ends line_bias
