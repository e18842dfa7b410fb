* known-answer netlist of bench/merge_parallel.py, written here
.subckt pair d1 d2 g s b
XM1 d1 g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 mult=1 m=1
XM2 d2 g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' sa=0 mult=1 m=1
R1 d1 d2 1k
XM3 d1 g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' sa=0 mult=1 m=1
XM4 d1 g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' sa=0 mult=1 m=1
XM5 d1 g s b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' sa=0 mult=2 m=2
X6 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X8 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C1 d1 s 1f
.ends
.subckt fingers d g s b
X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=1 l=0.5
X2 s g d b sky130_fd_pr__pfet_01v8 ad=0.5 pd=4.2 as=0.3 ps=2.6 w=1 l=0.5
X3 s g d b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=1 l=0.5
X4 d g s b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=1 l=0.5
.ends
.subckt other d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
.ends
xtop a b c d e pair
