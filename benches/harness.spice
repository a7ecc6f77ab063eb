* Bench harness shared by the whole-circuit benches

* supply pin behind the package: 0.2 ohm and 1 nH
.subckt package rail pin
rpackage rail mid 0.2
lpackage mid pin 1n
.ends package

* kit buffer on the bench's own rail, so its current is not the IP's
.subckt drive in out vbench
xbuffer in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends drive

* 2 uA reference current from a kit PMOS mirror on the bench's rail
.subckt reference out vbench
ireference gate 0 2u
xdiode gate gate vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror out gate vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends reference
