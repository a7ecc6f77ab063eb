* cal: whole transmitter, calibration and one trigger
.include harness.spice
.include ../spice/bias.spice
.include ../spice/starve_dac.spice
.include ../spice/delay_line.spice
.include ../spice/timing_gate.spice
.include ../spice/timing_comparator.spice
.include ../spice/glitch_gen.spice
.include ../spice/scs.spice
.include ../spice/line_bias.spice
.include ../spice/combining_line.spice
.include ../spice/sar_logic.spice
.include ../spice/tap.spice
.include ../spice/pudpulser.spice

* cal_done rises near 386 ns, and the first trigger follows one clk cycle later
.param t_en=10n t_trig1=418n

* supplies through the package, bench rail for drivers
vsupply_a rail_a 0 {vdd}
vsupply_tx rail_tx 0 {vdd}
vbench vbench 0 {vdd}
xpackage_a rail_a vdda package
xpackage_tx rail_tx vddtx package

* clocks aligned on their rising edges, enable, trigger
vref1g ref1g_src 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 15.95n 32n)
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
vtrig trig_src 0 pwl(0 0 {t_trig1} 0 {t_trig1+50p} {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
xdrive_ref1g ref1g_src ref1g vbench drive
xdrive_clk clk_src clk vbench drive
xdrive_en en_src en vbench drive
xdrive_trig trig_src trig vbench drive
xdrive_high high_src high vbench drive
xdrive_low low_src low vbench drive

* sampling grid: breakpoints every 10 ps while the taps and the pulse are measured, since the
* solver's own steps reach 60 ps on the tap ramps and the crossings would be interpolated across them
vgrid_trig grid_trig 0 pulse(0 1m {t_trig1+0.2n} 9.99p 10p 10f 20p 90)
rgrid_trig grid_trig 0 1k


* reference current
xreference iref vbench reference

* reference pattern: sign +,-,+,-,+,-,+,- and magnitude 2,4,6,7,7,6,4,2 on taps 1 to 8
xdut vdda vddtx 0 en clk ref1g trig iref
+ low high low high low high low high
+ low high low high low low high high low high high high high high high high high low high low low low high low
+ rfout cal_done code4 code3 code2 code1 code0 pudpulser

* antenna
rantenna rfout 0 50

.save v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(trig) v(en)
.save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
.tran 20p {t_trig1+6n} 0 100p

.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.txt v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) v(trig) v(en) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
.endc
.end
