* Sign-steered NAND glitch generator on the rising edge of a tap
.subckt glitch_gen vdda vss vsp t sign tx_en pulse_p_n pulse_n
* Routes inside stay under 5 um, so no wire loads are added

* input
* minimum size, the tap sees about 1 fF
xinn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp tb t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved delay
* a quarter of the line's starving pair, same length
xstarve xd vsp vdda vdda sky130_fd_pr__pfet_01v8 w=1.75 l=0.18 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* a quarter of the line's switch
xup dr tb xd vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xdown dr tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leading edge
* both edges pass three like inverters, so the width follows the starved delay
xlead0n lead1 tb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlead0p lead1 tb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlead1n lead2 lead1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xlead1p lead2 lead1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlead2n ts lead2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlead2p ts lead2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* trailing edge
xtrail0n trail1 dr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrail0p trail1 dr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrail1n trail2 trail1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtrail1p trail2 trail1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrail2n drb trail2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrail2p drb trail2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* steering
xsignb sign vss vss vdda vdda sign_b sky130_fd_sc_hd__inv_1
xselp sign tx_en vss vss vdda vdda select_p sky130_fd_sc_hd__and2_1
xseln sign_b tx_en vss vss vdda vdda select_n sky130_fd_sc_hd__and2_1

* pulse_p_n, low from ts rising to drb falling
* NAND3 into the 8 fF current-source input, edges near 30 ps
xpglitch_na pulse_p_n ts pglitch1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpglitch_nb pglitch1 drb pglitch2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpglitch_nc pglitch2 select_p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpglitch_pa pulse_p_n ts vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpglitch_pb pulse_p_n drb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpglitch_pc pulse_p_n select_p vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pulse_n, the same NAND and an inverter
* The NAND is made stronger than the pulse_p_n one to keep the extra inverter's lag short. pulse_n
* still fires about 25 ps after pulse_p_n, because it takes one more inversion.
xnglitch_na pulse_n_b ts nglitch1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnglitch_nb nglitch1 drb nglitch2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnglitch_nc nglitch2 select_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnglitch_pa pulse_n_b ts vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnglitch_pb pulse_n_b drb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnglitch_pc pulse_n_b select_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpulsen_n pulse_n pulse_n_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpulsen_p pulse_n pulse_n_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends glitch_gen
