v {xschem version=3.4.5 file_version=1.2
* written by xschem/make_symbols.py from xschem/robia_cmfb.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 -110 80 110 80 {}
L 4 -110 -80 -110 80 {}
L 4 110 -80 110 80 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 110 -120 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 0 66 0 0 0.2 0.2 {hcenter=true}
B 5 -132.5 -42.5 -127.5 -37.5 {name=outp dir=in}
L 4 -130 -40 -110 -40 {}
T {outp} -105 -44 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=outn dir=in}
L 4 -130 -20 -110 -20 {}
T {outn} -105 -24 0 0 0.2 0.2 {}
B 5 127.5 -42.5 132.5 -37.5 {name=cm_ctrl dir=out}
L 4 110 -40 130 -40 {}
T {cm_ctrl} 105 -44 0 1 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=cm_nbias dir=inout}
L 4 -130 0 -110 0 {}
T {cm_nbias} -105 -4 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=off dir=in}
L 4 -130 20 -110 20 {}
T {off} -105 16 0 0 0.2 0.2 {}
B 5 -132.5 37.5 -127.5 42.5 {name=on dir=in}
L 4 -130 40 -110 40 {}
T {on} -105 36 0 0 0.2 0.2 {}
