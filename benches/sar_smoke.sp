* sar_smoke: sar_logic wrapper through its buffers, with a gate standing in for the line
.include ../spice/sar_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vsupply supply 0 {vdd}
lsupply supply vdda_r 1n
rsupply vdda_r vdda 0.2
vbench bench 0 {vdd}

* clk at 31.25 MHz and en, through kit buffers
vclk clk_src 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
xbclk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 21n 0 21.05n {vdd})
xben en_src 0 0 bench bench en sky130_fd_sc_hd__buf_2

* A line that is early from code 24 up, so the search must end at 23.
xline code4 code3 0 0 vdda vdda early sky130_fd_sc_hd__and2_1

xdut vdda 0 clk en early code4 code3 code2 code1 code0 arm done half tx_en fast boost sar_logic

.save v(vdda) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(arm) v(fast) v(boost) v(half)

.control
set num_threads=1
* the analysis runs here only, because the cosim image can't be run twice
tran 20p 450n
let last = length(v(en)) - 1
let half_vdd = v(vdda)[last] / 2
meas tran en_rise when v(en)=$&half_vdd rise=1
meas tran done_rise when v(done)=$&half_vdd rise=1
let cal_done_ns = (done_rise - en_rise) * 1e9
print cal_done_ns
let code_final = (v(code4)[last] gt half_vdd) * 16 + (v(code3)[last] gt half_vdd) * 8 + (v(code2)[last] gt half_vdd) * 4 + (v(code1)[last] gt half_vdd) * 2 + (v(code0)[last] gt half_vdd)
print code_final
.endc
.end
