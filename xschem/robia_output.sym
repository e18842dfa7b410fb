v {xschem version=3.4.5 file_version=1.2
* written by xschem/make_symbols.py from xschem/robia_output.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 120 -170 0 1 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 -150 0 -130 {}
T {vdd} 0 -126 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 130 0 150 {}
T {vss} 0 116 0 0 0.2 0.2 {hcenter=true}
B 5 137.5 -92.5 142.5 -87.5 {name=outp dir=inout}
L 4 120 -90 140 -90 {}
T {outp} 115 -94 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=outn dir=inout}
L 4 120 -70 140 -70 {}
T {outn} 115 -74 0 1 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=pgate_p dir=inout}
L 4 -140 -90 -120 -90 {}
T {pgate_p} -115 -94 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=ngate_p dir=inout}
L 4 -140 -70 -120 -70 {}
T {ngate_p} -115 -74 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=pgate_n dir=inout}
L 4 -140 -50 -120 -50 {}
T {pgate_n} -115 -54 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=ngate_n dir=inout}
L 4 -140 -30 -120 -30 {}
T {ngate_n} -115 -34 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=out_nbias dir=inout}
L 4 -140 -10 -120 -10 {}
T {out_nbias} -115 -14 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=out_pbias dir=inout}
L 4 -140 10 -120 10 {}
T {out_pbias} -115 6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=off dir=in}
L 4 -140 30 -120 30 {}
T {off} -115 26 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=on dir=in}
L 4 -140 50 -120 50 {}
T {on} -115 46 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=hold dir=in}
L 4 -140 70 -120 70 {}
T {hold} -115 66 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=hold_b dir=in}
L 4 -140 90 -120 90 {}
T {hold_b} -115 86 0 0 0.2 0.2 {}
