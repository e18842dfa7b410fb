v {xschem version=3.4.5 file_version=1.2
* written by xschem/make_symbols.py from xschem/robia_input.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 120 -180 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 0 126 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vg_p dir=in}
L 4 -140 -100 -120 -100 {}
T {vg_p} -115 -104 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vg_n dir=in}
L 4 -140 -80 -120 -80 {}
T {vg_n} -115 -84 0 0 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=fold_p dir=inout}
L 4 120 -100 140 -100 {}
T {fold_p} 115 -104 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=fold_n dir=inout}
L 4 120 -80 140 -80 {}
T {fold_n} 115 -84 0 1 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in_nbias dir=inout}
L 4 -140 -60 -120 -60 {}
T {in_nbias} -115 -64 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=in_pbias dir=inout}
L 4 -140 -40 -120 -40 {}
T {in_pbias} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=in_ptail dir=inout}
L 4 -140 -20 -120 -20 {}
T {in_ptail} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=out_nbias dir=in}
L 4 -140 0 -120 0 {}
T {out_nbias} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=out_pbias dir=in}
L 4 -140 20 -120 20 {}
T {out_pbias} -115 16 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=cm_ctrl dir=in}
L 4 -140 40 -120 40 {}
T {cm_ctrl} -115 36 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=pgate_p dir=inout}
L 4 120 -60 140 -60 {}
T {pgate_p} 115 -64 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ngate_p dir=inout}
L 4 120 -40 140 -40 {}
T {ngate_p} 115 -44 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=pgate_n dir=inout}
L 4 120 -20 140 -20 {}
T {pgate_n} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ngate_n dir=inout}
L 4 120 0 140 0 {}
T {ngate_n} 115 -4 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=off dir=in}
L 4 -140 60 -120 60 {}
T {off} -115 56 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=on dir=in}
L 4 -140 80 -120 80 {}
T {on} -115 76 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=hold_b dir=in}
L 4 -140 100 -120 100 {}
T {hold_b} -115 96 0 0 0.2 0.2 {}
