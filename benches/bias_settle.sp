* bias_settle: wake-up from power-down, boosted settle phase and hand-over
.include harness.spice
.include ../spice/bias.spice
.include ../spice/scs.spice

* en at 10 ns, boost from 74 ns to 170 ns, end at 770 ns; the measures below use the same times
.param t_en=10n t_boost=74n t_handover=170n t_end=770n

* supplies, the bias on its own source so that its current can be read
vsupply rail 0 {vdd}
vsupply_tx rail_tx 0 {vdd}
vbench vbench 0 {vdd}
xpackage rail vdda package
xpackage_tx rail_tx vddtx package

* enable, then boost for the three settle cycles
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
vboost boost_src 0 pwl(0 0 {t_boost} 0 {t_boost+50p} {vdd} {t_handover} {vdd} {t_handover+50p} 0)
xdrive_en en_src en vbench drive
xdrive_boost boost_src boost vbench drive

* reference current, read through vref_probe
xreference iref_pin vbench reference
vref_probe iref_pin iref 0

xdut vdda 0 en boost iref vbn_u vbn vbp bias

* eight idle current sources on vbn and vbp, every bit set
vidle_high idle_high 0 {vdd}
xtap1 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap2 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap3 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap4 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap5 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap6 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap7 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
xtap8 vddtx 0 idle_high 0 idle_high idle_high idle_high vbn vbp line scs
vline line 0 0.9

* The starving DAC is stood in for by its full unit gate area, W=32 L=4 for 16 uA at 0.5 uA/um.
vdac_drain dac_drain 0 0.9
xdac_load dac_drain vbn_u 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* replicas into fixed drains, read through their sources
* DAC unit W=2 L=4 as two devices, one current-source unit of each polarity
vunit_drain unit_drain 0 0.9
vunit_probe unit_source 0 0
xunit0 unit_drain vbn_u unit_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1 unit_drain vbn_u unit_source 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsource_n_drain source_n_drain 0 0.6
vsource_n_probe source_n_source 0 0
xsource_n source_n_drain vbn source_n_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsource_p_drain source_p_drain 0 1.2
vsource_p_probe source_p_source vddtx 0
xsource_p source_p_drain vbp source_p_source vddtx sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.options method=gear
.tran 0.1n {t_end} 0 0.5n
.save v(vbn_u) v(vbn) v(vbp) i(vsupply) i(vref_probe) i(vunit_probe) i(vsource_n_probe) i(vsource_p_probe)

.control
set num_threads=1
run

* supply current of the block and the reference, settled
meas tran supply avg i(vsupply) from=670n to=770n
meas tran reference avg i(vref_probe) from=670n to=770n
let bias_ua = (reference - supply) * 1e6
print bias_ua

* DAC unit current 32 ns after the hand-over against its settled value
meas tran unit_handover find i(vunit_probe) at=202n
meas tran unit_final avg i(vunit_probe) from=750n to=770n
let handover_pct = abs(unit_handover - unit_final) / abs(unit_final) * 100
let unit_ua = abs(unit_final) * 1e6
print handover_pct unit_ua

* last entry into a 1% band around the settled unit currents, from en
meas tran source_n_final avg i(vsource_n_probe) from=750n to=770n
meas tran source_p_final avg i(vsource_p_probe) from=750n to=770n
let error_n = abs(i(vsource_n_probe) / source_n_final - 1)
let error_p = abs(i(vsource_p_probe) / source_p_final - 1)
meas tran vbn_enter when error_n=0.01 cross=last
meas tran vbp_enter when error_p=0.01 cross=last
let vbn_settle_ns = (vbn_enter - 10e-9) * 1e9
let vbp_settle_ns = (vbp_enter - 10e-9) * 1e9
let source_n_ua = abs(source_n_final) * 1e6
let source_p_ua = abs(source_p_final) * 1e6
print vbn_settle_ns vbp_settle_ns source_n_ua source_p_ua
.endc
.end
