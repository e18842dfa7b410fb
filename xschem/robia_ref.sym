v {xschem version=3.4.5 file_version=1.2
* written by xschem/make_symbols.py from xschem/robia_ref.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 -120 150 120 150 {}
L 4 -120 -150 -120 150 {}
L 4 120 -150 120 150 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 120 -190 0 1 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
L 4 0 -170 0 -150 {}
T {vdd} 0 -146 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 4 0 150 0 170 {}
T {vss} 0 136 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -112.5 -137.5 -107.5 {name=pd dir=in}
L 4 -140 -110 -120 -110 {}
T {pd} -115 -114 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=bias_trim4 dir=in}
L 4 -140 -90 -120 -90 {}
T {bias_trim4} -115 -94 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=bias_trim3 dir=in}
L 4 -140 -70 -120 -70 {}
T {bias_trim3} -115 -74 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=bias_trim2 dir=in}
L 4 -140 -50 -120 -50 {}
T {bias_trim2} -115 -54 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=bias_trim1 dir=in}
L 4 -140 -30 -120 -30 {}
T {bias_trim1} -115 -34 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=bias_trim0 dir=in}
L 4 -140 -10 -120 -10 {}
T {bias_trim0} -115 -14 0 0 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=ibias_mon dir=inout}
L 4 120 -110 140 -110 {}
T {ibias_mon} 115 -114 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=off dir=out}
L 4 120 -90 140 -90 {}
T {off} 115 -94 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=on dir=out}
L 4 120 -70 140 -70 {}
T {on} 115 -74 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=hold dir=out}
L 4 120 -50 140 -50 {}
T {hold} 115 -54 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=hold_b dir=out}
L 4 120 -30 140 -30 {}
T {hold_b} 115 -34 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=in_nbias dir=inout}
L 4 120 -10 140 -10 {}
T {in_nbias} 115 -14 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=in_pbias dir=inout}
L 4 120 10 140 10 {}
T {in_pbias} 115 6 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=in_ptail dir=inout}
L 4 120 30 140 30 {}
T {in_ptail} 115 26 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=out_nbias dir=inout}
L 4 120 50 140 50 {}
T {out_nbias} 115 46 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=out_pbias dir=inout}
L 4 120 70 140 70 {}
T {out_pbias} 115 66 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=cm_nbias dir=inout}
L 4 120 90 140 90 {}
T {cm_nbias} 115 86 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=os_nbias dir=inout}
L 4 120 110 140 110 {}
T {os_nbias} 115 106 0 1 0.2 0.2 {}
