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
L 4 -130 -130 130 -130 {}
L 4 -130 130 130 130 {}
L 4 -130 -130 -130 130 {}
L 4 130 -130 130 130 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 130 -170 0 1 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 -150 0 -130 {}
T {vdd} 0 -126 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 130 0 150 {}
T {vss} 0 116 0 0 0.2 0.2 {hcenter=true}
B 5 147.5 -92.5 152.5 -87.5 {name=outp dir=inout}
L 4 130 -90 150 -90 {}
T {outp} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=outn dir=inout}
L 4 130 -70 150 -70 {}
T {outn} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=pgate_p dir=inout}
L 4 -150 -90 -130 -90 {}
T {pgate_p} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=ngate_p dir=inout}
L 4 -150 -70 -130 -70 {}
T {ngate_p} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=pgate_n dir=inout}
L 4 -150 -50 -130 -50 {}
T {pgate_n} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=ngate_n dir=inout}
L 4 -150 -30 -130 -30 {}
T {ngate_n} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=out_nbias dir=inout}
L 4 -150 -10 -130 -10 {}
T {out_nbias} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=out_pbias dir=inout}
L 4 -150 10 -130 10 {}
T {out_pbias} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=off dir=in}
L 4 -150 30 -130 30 {}
T {off} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=on dir=in}
L 4 -150 50 -130 50 {}
T {on} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=hold dir=in}
L 4 -150 70 -130 70 {}
T {hold} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=hold_b dir=in}
L 4 -150 90 -130 90 {}
T {hold_b} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=fold_p dir=inout}
L 4 130 -50 150 -50 {}
T {fold_p} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=fold_n dir=inout}
L 4 130 -30 150 -30 {}
T {fold_n} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=foldb_p dir=inout}
L 4 130 -10 150 -10 {}
T {foldb_p} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=foldb_n dir=inout}
L 4 130 10 150 10 {}
T {foldb_n} 125 6 0 1 0.2 0.2 {}
