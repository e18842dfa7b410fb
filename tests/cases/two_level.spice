* two levels with a switch, a pair and a kit resistor
.subckt leaf vdd vss in out off
XM1 out in tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 tail off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XR1 vdd out vss sky130_fd_pr__res_high_po W=2 L=10 mult=1 m=1
.ends
.subckt robia_core vdd vss a b off
x1 vdd vss a b off leaf
.ends
.subckt robia vdd vss inp outp
xcore vdd vss inp outp off robia_core
XM9 outp off vss vss sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
.ends
* a header switch behind an inverter, and a chain of two
.subckt robia_core_header vdd vss on out
XM1 hb on vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1
XM2 hb on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 out hb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=100 nf=1
XM4 h2 hb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1
XM5 h2 hb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM6 bias h2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XM7 out bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
.subckt robia_with_header vdd vss on out
xcore vdd vss on out robia_core_header
.ends
* a reference feeding a core line, with a clamp on that line and a diode elsewhere
.subckt ref_part vdd vss off in_nbias
XM1 in_nbias vtp vdd vdd sky130_fd_pr__pfet_01v8 L=0.75 W=6 nf=1
XM2 in_nbias off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 L=0.75 W=6 nf=1
.ends
.subckt robia_with_ref vdd vss off
xref vdd vss off in_nbias ref_part
xcore vdd vss in_nbias x off robia_core
.ends
* a drawn pair's dummy, every terminal on the tail
.subckt robia_with_dummy vdd vss in out off
xcore vdd vss in out off robia_core_dummy
.ends
.subckt robia_core_dummy vdd vss in out off
x1 vdd vss in out off leaf
XD1 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1
.ends
* the header chain as an extraction may give it, drains and sources either way round
.subckt robia_core_swapped vdd vss on out
XM1 vdd on hb vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1
XM2 vss on hb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 out hb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=100 nf=1
XM7 out vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
.subckt robia_with_swapped vdd vss on out
xcore vdd vss on out robia_core_swapped
.ends
