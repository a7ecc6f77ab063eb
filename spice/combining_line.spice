* Lumped 50 ohm combining line, tap 1 at the terminated end, tap 8 at the pad

.subckt combining_line n1 n2 n3 n4 n5 n6 n7 n8 vmid rfout vss

* Each node holds 60 fF, 54 fF of current-source drains plus a 6.5 fF MIM. A 50 ohm section then
* needs L = 50^2 x 60 fF = 150 pH, and the section delay is 50 ohm x 60 fF = 3 ps.
* Q = 10 at 4 GHz puts 2 pi x 4 GHz x 150 pH / 10 = 0.38 ohm in series with each inductor.
* The kit has no inductor model, so plain L and R elements stand in for the line.

* node trim
xnode1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode7 n7 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2
xnode8 n8 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2

* sections
l1 n1 s1 150p
r1 s1 n2 0.38
l2 n2 s2 150p
r2 s2 n3 0.38
l3 n3 s3 150p
r3 s3 n4 0.38
l4 n4 s4 150p
r4 s4 n5 0.38
l5 n5 s5 150p
r5 s5 n6 0.38
l6 n6 s6 150p
r6 s6 n7 0.38
l7 n7 s7 150p
r7 s7 n8 0.38

* back termination, one square of silicided poly
xtermination n1 vmid sky130_fd_pr__res_generic_po w=2 l=2

* pad and DC block
* 10 pF is 4 ohm at 4 GHz against the 50 ohm antenna
cpad n8 vss 150f
xblock n8 rfout sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends combining_line
