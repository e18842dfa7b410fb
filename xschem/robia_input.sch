v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vg_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vg_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=fold_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=fold_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=in_nbias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=in_pbias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=in_ptail}
C {ipin.sym} -400 360 0 0 {name=p10 lab=out_nbias}
C {ipin.sym} -400 400 0 0 {name=p11 lab=out_pbias}
C {ipin.sym} -400 440 0 0 {name=p12 lab=cm_ctrl}
C {iopin.sym} -400 480 0 0 {name=p13 lab=pgate_p}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ngate_p}
C {iopin.sym} -400 560 0 0 {name=p15 lab=pgate_n}
C {iopin.sym} -400 600 0 0 {name=p16 lab=ngate_n}
C {ipin.sym} -400 640 0 0 {name=p17 lab=off}
C {ipin.sym} -400 680 0 0 {name=p18 lab=on}
C {ipin.sym} -400 720 0 0 {name=p19 lab=hold_b}
T {bias diodes and their off clamps} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=22.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in_nbias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in_nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {in_nbias diode, 40 uA, 2.25 um fingers} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.3 W=21.6 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=pdiode_foot}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=in_pbias}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {in_pbias reference, m19 density, 1.2 um fingers} 430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 L=0.5 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=in_ptail}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=in_ptail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {p tail diode, 40 uA, low density, 4 um fingers} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=in_nbias}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=off}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {clamp while off} 1150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=in_pbias}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=on}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {clamp while off} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=in_ptail}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=on}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {clamp while off} 1870 -20 0 0 0.2 0.2 {}
T {cascode gate bias} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7 L=0.3 W=6 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=ncas}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=in_pbias}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {ncas branch, 13 uA, 1.2 um fingers} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=ncas}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=ncas_foot}
C {lab_pin.sym} 340 220 0 0 {name=l31 lab=ncas}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vss}
T {dense diode, bottom fold margin} 430 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R1 W=0.35 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 190 0 1 {name=l33 lab=ncas_foot}
C {lab_pin.sym} 720 250 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l35 lab=vss}
T {lifts ncas with the bias current} 770 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M9 L=0.5 W=11.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 190 0 1 {name=l36 lab=pcas}
C {lab_pin.sym} 1100 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=in_nbias}
C {lab_pin.sym} 1100 220 0 1 {name=l39 lab=vss}
T {pcas branch, 20 uA} 1150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M10 L=0.3 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 250 0 1 {name=l40 lab=pcas}
C {lab_pin.sym} 1460 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 1460 220 0 1 {name=l43 lab=vdd}
T {dense diode, top fold margin} 1510 200 0 0 0.2 0.2 {}
T {the cascode gates come from diodes run well above the cascode density, with a resistor lift
on ncas, so the fold levels follow the sources' saturation voltage from -40 C to 125 C} -40 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l44 lab=ncas}
C {lab_pin.sym} 20 690 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=off}
C {lab_pin.sym} 20 660 0 1 {name=l47 lab=vss}
T {clamp while off} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 690 0 1 {name=l48 lab=pcas}
C {lab_pin.sym} 380 630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 340 660 0 0 {name=l50 lab=on}
C {lab_pin.sym} 380 660 0 1 {name=l51 lab=vdd}
T {clamp while off} 430 640 0 0 0.2 0.2 {}
T {tails} -40 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M13 L=0.5 W=36 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 1 {name=l52 lab=ntail}
C {lab_pin.sym} 20 910 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l54 lab=in_nbias}
C {lab_pin.sym} 20 880 0 1 {name=l55 lab=vss}
T {n tail, 60 uA, low density for hot margin} 70 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M14 L=0.5 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 910 0 1 {name=l56 lab=ptail}
C {lab_pin.sym} 380 850 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 340 880 0 0 {name=l58 lab=in_ptail}
C {lab_pin.sym} 380 880 0 1 {name=l59 lab=vdd}
T {p tail, 60 uA, low vdsat, 8/5 of m3} 430 860 0 0 0.2 0.2 {}
T {input pairs} -40 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M15 L=0.35 W=50 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l60 lab=fold_n}
C {lab_pin.sym} 20 1130 0 1 {name=l61 lab=ntail}
C {lab_pin.sym} -20 1100 0 0 {name=l62 lab=vg_p}
C {lab_pin.sym} 20 1100 0 1 {name=l63 lab=vss}
T {n pair, 30 uA} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1100 0 0 {name=M16 L=0.35 W=50 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1070 0 1 {name=l64 lab=fold_p}
C {lab_pin.sym} 380 1130 0 1 {name=l65 lab=ntail}
C {lab_pin.sym} 340 1100 0 0 {name=l66 lab=vg_n}
C {lab_pin.sym} 380 1100 0 1 {name=l67 lab=vss}
T {n pair, 30 uA} 430 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1100 0 0 {name=M17 L=0.35 W=60 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1130 0 1 {name=l68 lab=foldb_n}
C {lab_pin.sym} 740 1070 0 1 {name=l69 lab=ptail}
C {lab_pin.sym} 700 1100 0 0 {name=l70 lab=vg_p}
C {lab_pin.sym} 740 1100 0 1 {name=l71 lab=ptail}
T {p pair, well on common source} 790 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1100 0 0 {name=M18 L=0.35 W=60 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1130 0 1 {name=l72 lab=foldb_p}
C {lab_pin.sym} 1100 1070 0 1 {name=l73 lab=ptail}
C {lab_pin.sym} 1060 1100 0 0 {name=l74 lab=vg_n}
C {lab_pin.sym} 1100 1100 0 1 {name=l75 lab=ptail}
T {p pair, well on common source} 1150 1080 0 0 0.2 0.2 {}
T {top folding sources and cascodes} -40 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M19 L=0.3 W=48 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1350 0 1 {name=l76 lab=fold_p}
C {lab_pin.sym} 20 1290 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l78 lab=in_pbias}
C {lab_pin.sym} 20 1320 0 1 {name=l79 lab=vdd}
T {90 uA, 1.5 x tail, 1.2 um fingers} 70 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=M20 L=0.3 W=48 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1350 0 1 {name=l80 lab=fold_n}
C {lab_pin.sym} 380 1290 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 340 1320 0 0 {name=l82 lab=in_pbias}
C {lab_pin.sym} 380 1320 0 1 {name=l83 lab=vdd}
T {90 uA, 1.5 x tail, 1.2 um fingers} 430 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M21 L=0.15 W=60 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1350 0 1 {name=l84 lab=pgate_p}
C {lab_pin.sym} 740 1290 0 1 {name=l85 lab=fold_p}
C {lab_pin.sym} 700 1320 0 0 {name=l86 lab=pcas}
C {lab_pin.sym} 740 1320 0 1 {name=l87 lab=vdd}
T {short l, low vsdsat} 790 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=M22 L=0.15 W=60 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1350 0 1 {name=l88 lab=pgate_n}
C {lab_pin.sym} 1100 1290 0 1 {name=l89 lab=fold_n}
C {lab_pin.sym} 1060 1320 0 0 {name=l90 lab=pcas}
C {lab_pin.sym} 1100 1320 0 1 {name=l91 lab=vdd}
T {short l, low vsdsat} 1150 1300 0 0 0.2 0.2 {}
T {bottom folding sources and cascodes} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M23 L=0.75 W=32.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 1 {name=l92 lab=foldb_p}
C {lab_pin.sym} 20 1570 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -20 1540 0 0 {name=l94 lab=rep_gate}
C {lab_pin.sym} 20 1540 0 1 {name=l95 lab=vss}
T {fixed part, long l, 8/7 of m39} 70 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M24 L=0.75 W=32.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1510 0 1 {name=l96 lab=foldb_n}
C {lab_pin.sym} 380 1570 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 340 1540 0 0 {name=l98 lab=rep_gate}
C {lab_pin.sym} 380 1540 0 1 {name=l99 lab=vss}
T {fixed part, long l, 8/7 of m39} 430 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M25 L=0.5 W=16.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1510 0 1 {name=l100 lab=foldb_p}
C {lab_pin.sym} 740 1570 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 700 1540 0 0 {name=l102 lab=cm_ctrl}
C {lab_pin.sym} 740 1540 0 1 {name=l103 lab=vss}
T {cmfb part, 8/3 of cm_ctrl diode} 790 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=M26 L=0.5 W=16.8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1510 0 1 {name=l104 lab=foldb_n}
C {lab_pin.sym} 1100 1570 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l106 lab=cm_ctrl}
C {lab_pin.sym} 1100 1540 0 1 {name=l107 lab=vss}
T {cmfb part, 8/3 of cm_ctrl diode} 1150 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=M27 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1510 0 1 {name=l108 lab=ngate_p}
C {lab_pin.sym} 1460 1570 0 1 {name=l109 lab=foldb_p}
C {lab_pin.sym} 1420 1540 0 0 {name=l110 lab=ncas}
C {lab_pin.sym} 1460 1540 0 1 {name=l111 lab=vss}
T {short l, low vdsat} 1510 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M28 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1510 0 1 {name=l112 lab=ngate_n}
C {lab_pin.sym} 1820 1570 0 1 {name=l113 lab=foldb_n}
C {lab_pin.sym} 1780 1540 0 0 {name=l114 lab=ncas}
C {lab_pin.sym} 1820 1540 0 1 {name=l115 lab=vss}
T {short l, low vdsat} 1870 1520 0 0 0.2 0.2 {}
T {floating class-AB control} -40 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=M29 L=0.35 W=42 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 1 {name=l116 lab=float_drain_p}
C {lab_pin.sym} 20 1730 0 1 {name=l117 lab=pgate_p}
C {lab_pin.sym} -20 1760 0 0 {name=l118 lab=out_pbias}
C {lab_pin.sym} 20 1760 0 1 {name=l119 lab=vdd}
T {l 0.35, as its replicas} 70 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1760 0 0 {name=M30 L=0.35 W=18 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1730 0 1 {name=l120 lab=pgate_p}
C {lab_pin.sym} 380 1790 0 1 {name=l121 lab=float_source_p}
C {lab_pin.sym} 340 1760 0 0 {name=l122 lab=out_nbias}
C {lab_pin.sym} 380 1760 0 1 {name=l123 lab=vss}
T {l 0.35, as its replicas} 430 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1760 0 0 {name=M31 L=0.35 W=42 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1790 0 1 {name=l124 lab=float_drain_n}
C {lab_pin.sym} 740 1730 0 1 {name=l125 lab=pgate_n}
C {lab_pin.sym} 700 1760 0 0 {name=l126 lab=out_pbias}
C {lab_pin.sym} 740 1760 0 1 {name=l127 lab=vdd}
T {l 0.35, as its replicas} 790 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1760 0 0 {name=M32 L=0.35 W=18 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1730 0 1 {name=l128 lab=pgate_n}
C {lab_pin.sym} 1100 1790 0 1 {name=l129 lab=float_source_n}
C {lab_pin.sym} 1060 1760 0 0 {name=l130 lab=out_nbias}
C {lab_pin.sym} 1100 1760 0 1 {name=l131 lab=vss}
T {l 0.35, as its replicas} 1150 1740 0 0 0.2 0.2 {}
T {the floating pair is opened while hold is high, because the gate clamps would otherwise
drive current through it, and its lvt pmos leaks at 125 C while off} -40 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M33 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l132 lab=float_drain_p}
C {lab_pin.sym} 20 2230 0 1 {name=l133 lab=ngate_p}
C {lab_pin.sym} -20 2200 0 0 {name=l134 lab=hold_b}
C {lab_pin.sym} 20 2200 0 1 {name=l135 lab=vss}
T {open while hold, low drop} 70 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2200 0 0 {name=M34 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2170 0 1 {name=l136 lab=float_source_p}
C {lab_pin.sym} 380 2230 0 1 {name=l137 lab=ngate_p}
C {lab_pin.sym} 340 2200 0 0 {name=l138 lab=hold_b}
C {lab_pin.sym} 380 2200 0 1 {name=l139 lab=vss}
T {open while hold, low drop} 430 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M35 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2170 0 1 {name=l140 lab=float_drain_n}
C {lab_pin.sym} 740 2230 0 1 {name=l141 lab=ngate_n}
C {lab_pin.sym} 700 2200 0 0 {name=l142 lab=hold_b}
C {lab_pin.sym} 740 2200 0 1 {name=l143 lab=vss}
T {open while hold, low drop} 790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=M36 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2170 0 1 {name=l144 lab=float_source_n}
C {lab_pin.sym} 1100 2230 0 1 {name=l145 lab=ngate_n}
C {lab_pin.sym} 1060 2200 0 0 {name=l146 lab=hold_b}
C {lab_pin.sym} 1100 2200 0 1 {name=l147 lab=vss}
T {open while hold, low drop} 1150 2180 0 0 0.2 0.2 {}
T {fold-level references} -40 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=M43 L=0.15 W=60 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2610 0 1 {name=l160 lab=pdiode_foot}
C {lab_pin.sym} 20 2670 0 1 {name=l161 lab=in_pbias}
C {lab_pin.sym} -20 2640 0 0 {name=l162 lab=in_ptail}
C {lab_pin.sym} 20 2640 0 1 {name=l163 lab=vdd}
T {holds m2 drain at fold level} 70 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2640 0 0 {name=M37 L=0.3 W=24 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2610 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 380 2670 0 1 {name=l165 lab=rep_top}
C {lab_pin.sym} 340 2640 0 0 {name=l166 lab=in_pbias}
C {lab_pin.sym} 380 2640 0 1 {name=l167 lab=vdd}
T {replica of m19, 1/2} 430 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2640 0 0 {name=M38 L=0.15 W=67.5 nf=9 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2610 0 1 {name=l168 lab=rep_top}
C {lab_pin.sym} 740 2670 0 1 {name=l169 lab=rep_gate}
C {lab_pin.sym} 700 2640 0 0 {name=l170 lab=in_ptail}
C {lab_pin.sym} 740 2640 0 1 {name=l171 lab=vdd}
T {same drop as m2 cascode} 790 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2640 0 0 {name=M39 L=0.75 W=28.7 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2610 0 1 {name=l172 lab=rep_gate}
C {lab_pin.sym} 1100 2670 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1060 2640 0 0 {name=l174 lab=rep_gate}
C {lab_pin.sym} 1100 2640 0 1 {name=l175 lab=vss}
T {fixed-part diode, m23 l, 4.1 um fingers} 1150 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2640 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 2610 0 1 {name=l176 lab=rep_gate}
C {lab_pin.sym} 1460 2670 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1420 2640 0 0 {name=l178 lab=off}
C {lab_pin.sym} 1460 2640 0 1 {name=l179 lab=vss}
T {clamp while off} 1510 2620 0 0 0.2 0.2 {}
T {m43 and m38 take their gate from in_ptail, which arrives with in_pbias, because pcas comes too late and
in_pbias would collapse before it. the drains of m2 and m37 then sit up to 70 mV below the fold nodes} -40 2760 0 0 0.25 0.25 {}
T {replica preset while hold} -40 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=M41 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2930 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 20 2990 0 1 {name=l181 lab=hold_local}
C {lab_pin.sym} -20 2960 0 0 {name=l182 lab=hold_b}
C {lab_pin.sym} 20 2960 0 1 {name=l183 lab=vdd}
T {local hold, low leak} 70 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2960 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2930 0 1 {name=l184 lab=hold_local}
C {lab_pin.sym} 380 2990 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 340 2960 0 0 {name=l186 lab=hold_b}
C {lab_pin.sym} 380 2960 0 1 {name=l187 lab=vss}
T {local hold} 430 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2960 0 0 {name=M44 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2930 0 1 {name=l188 lab=rep_gate}
C {lab_pin.sym} 740 2990 0 1 {name=l189 lab=in_nbias}
C {lab_pin.sym} 700 2960 0 0 {name=l190 lab=hold_local}
C {lab_pin.sym} 740 2960 0 1 {name=l191 lab=vss}
T {rep_gate to in_nbias} 790 2940 0 0 0.2 0.2 {}
T {rep_gate carries 0.6 pF of gate on half the top current and would arrive after hold, so it is tied to
in_nbias, which sits within a few percent of it, until hold falls. a kick capacitor here stalled the
transient operating point at -40 C} -40 3080 0 0 0.25 0.25 {}
