v {xschem version=3.4.5 file_version=1.2
* written by xschem/make_symbols.py from spice/robia.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path robia.sym]]/../spice/robia.spice])"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 -220 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} 0 -176 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 0 166 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -142.5 -117.5 -137.5 {name=inp dir=in}
L 4 -120 -140 -100 -140 {}
T {inp} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inn dir=in}
L 4 -120 -120 -100 -120 {}
T {inn} -95 -124 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=outp dir=out}
L 4 100 -140 120 -140 {}
T {outp} 95 -144 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=outn dir=out}
L 4 100 -120 120 -120 {}
T {outn} 95 -124 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pd dir=in}
L 4 -120 -100 -100 -100 {}
T {pd} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=bias_trim4 dir=in}
L 4 -120 -80 -100 -80 {}
T {bias_trim4} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=bias_trim3 dir=in}
L 4 -120 -60 -100 -60 {}
T {bias_trim3} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bias_trim2 dir=in}
L 4 -120 -40 -100 -40 {}
T {bias_trim2} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bias_trim1 dir=in}
L 4 -120 -20 -100 -20 {}
T {bias_trim1} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bias_trim0 dir=in}
L 4 -120 0 -100 0 {}
T {bias_trim0} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=os_trim6 dir=in}
L 4 -120 20 -100 20 {}
T {os_trim6} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=os_trim5 dir=in}
L 4 -120 40 -100 40 {}
T {os_trim5} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=os_trim4 dir=in}
L 4 -120 60 -100 60 {}
T {os_trim4} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=os_trim3 dir=in}
L 4 -120 80 -100 80 {}
T {os_trim3} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=os_trim2 dir=in}
L 4 -120 100 -100 100 {}
T {os_trim2} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=os_trim1 dir=in}
L 4 -120 120 -100 120 {}
T {os_trim1} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=os_trim0 dir=in}
L 4 -120 140 -100 140 {}
T {os_trim0} -95 136 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ibias_mon dir=out}
L 4 100 -100 120 -100 {}
T {ibias_mon} 95 -104 0 1 0.2 0.2 {}
