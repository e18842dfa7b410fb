v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pgate_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ngate_p}
C {iopin.sym} -400 240 0 0 {name=p7 lab=pgate_n}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ngate_n}
C {iopin.sym} -400 320 0 0 {name=p9 lab=out_nbias}
C {iopin.sym} -400 360 0 0 {name=p10 lab=out_pbias}
C {ipin.sym} -400 400 0 0 {name=p11 lab=off}
C {ipin.sym} -400 440 0 0 {name=p12 lab=on}
C {ipin.sym} -400 480 0 0 {name=p13 lab=hold}
C {ipin.sym} -400 520 0 0 {name=p14 lab=hold_b}
T {output pairs with headers} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=100.2 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=head_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=header_gate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {std vt, 20 mV drop, 6 units of M7} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.25 W=100.2 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=head_n}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=header_gate}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {std vt, 20 mV drop, 6 units of M7} 430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M3 L=0.5 W=21.6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=head_p}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=pgate_p}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {110 uA, 6 units of M8, l 0.5 for hot vsg} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M4 L=0.5 W=21.6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=head_n}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=pgate_n}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {110 uA, 6 units of M8, l 0.5 for hot vsg} 1150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M5 L=0.35 W=18 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=ngate_p}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {110 uA, 6 units of M11} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 L=0.35 W=18 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=ngate_n}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {110 uA, 6 units of M11} 1870 -20 0 0 0.2 0.2 {}
T {the headers are driven by a local inverter from on, because their 0.45 pF of gate
would otherwise load the off line beyond what the reference drives} -40 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M20 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=header_gate}
C {lab_pin.sym} 20 410 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l27 lab=on}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=vdd}
T {header driver} 70 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 410 0 1 {name=l29 lab=header_gate}
C {lab_pin.sym} 380 470 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l31 lab=on}
C {lab_pin.sym} 380 440 0 1 {name=l32 lab=vss}
T {header driver} 430 420 0 0 0.2 0.2 {}
T {miller capacitors} -40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C1 model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l33 lab=miller_pgate_p}
C {lab_pin.sym} 0 690 0 1 {name=l34 lab=outp}
T {0.46 pF, least without ring at ss_lowrc_hot} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 660 0 0 {name=C2 model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l35 lab=miller_ngate_p}
C {lab_pin.sym} 360 690 0 1 {name=l36 lab=outp}
T {0.46 pF, least without ring at ss_lowrc_hot} 410 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 660 0 0 {name=C3 model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l37 lab=miller_pgate_n}
C {lab_pin.sym} 720 690 0 1 {name=l38 lab=outn}
T {0.46 pF, least without ring at ss_lowrc_hot} 770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 660 0 0 {name=C4 model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l39 lab=miller_ngate_n}
C {lab_pin.sym} 1080 690 0 1 {name=l40 lab=outn}
T {0.46 pF, least without ring at ss_lowrc_hot} 1130 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=R1 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 630 0 1 {name=l105 lab=pgate_p}
C {lab_pin.sym} 1440 690 0 1 {name=l106 lab=miller_pgate_p}
C {lab_pin.sym} 1420 660 0 0 {name=l107 lab=vss}
T {4.6 kohm, zero in the left half-plane} 1490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 660 0 0 {name=R2 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 630 0 1 {name=l108 lab=ngate_p}
C {lab_pin.sym} 1800 690 0 1 {name=l109 lab=miller_ngate_p}
C {lab_pin.sym} 1780 660 0 0 {name=l110 lab=vss}
T {4.6 kohm, zero in the left half-plane} 1850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 660 0 0 {name=R3 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 630 0 1 {name=l111 lab=pgate_n}
C {lab_pin.sym} 2160 690 0 1 {name=l112 lab=miller_pgate_n}
C {lab_pin.sym} 2140 660 0 0 {name=l113 lab=vss}
T {4.6 kohm, zero in the left half-plane} 2210 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 660 0 0 {name=R4 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 630 0 1 {name=l114 lab=ngate_n}
C {lab_pin.sym} 2520 690 0 1 {name=l115 lab=miller_ngate_n}
C {lab_pin.sym} 2500 660 0 0 {name=l116 lab=vss}
T {4.6 kohm, zero in the left half-plane} 2570 640 0 0 0.2 0.2 {}
T {class-AB bias stacks} -40 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M7 L=0.25 W=16.7 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 0 1 {name=l41 lab=stack_head}
C {lab_pin.sym} 20 850 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l43 lab=header_gate}
C {lab_pin.sym} 20 880 0 1 {name=l44 lab=vdd}
T {header replica, 1/6} 70 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 880 0 0 {name=M8 L=0.5 W=3.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 910 0 1 {name=l45 lab=stack_p}
C {lab_pin.sym} 380 850 0 1 {name=l46 lab=stack_head}
C {lab_pin.sym} 340 880 0 0 {name=l47 lab=stack_p}
C {lab_pin.sym} 380 880 0 1 {name=l48 lab=vdd}
T {output pmos replica, 1/6} 430 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 880 0 0 {name=M9 L=0.35 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 910 0 1 {name=l49 lab=out_pbias}
C {lab_pin.sym} 740 850 0 1 {name=l50 lab=stack_p}
C {lab_pin.sym} 700 880 0 0 {name=l51 lab=out_pbias}
C {lab_pin.sym} 740 880 0 1 {name=l52 lab=vdd}
T {floating pmos replica, 2/3, 7 um fingers, l 0.35 for out_pbias room when cold} 790 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 880 0 0 {name=M10 L=0.35 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 850 0 1 {name=l53 lab=out_nbias}
C {lab_pin.sym} 1100 910 0 1 {name=l54 lab=stack_n}
C {lab_pin.sym} 1060 880 0 0 {name=l55 lab=out_nbias}
C {lab_pin.sym} 1100 880 0 1 {name=l56 lab=vss}
T {floating nmos replica, 2/3, 3 um fingers, l 0.35 as its pmos twin} 1150 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 880 0 0 {name=M11 L=0.35 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 850 0 1 {name=l57 lab=stack_n}
C {lab_pin.sym} 1460 910 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1420 880 0 0 {name=l59 lab=stack_n}
C {lab_pin.sym} 1460 880 0 1 {name=l60 lab=vss}
T {output nmos replica, 1/6} 1510 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 910 0 1 {name=l61 lab=out_pbias}
C {lab_pin.sym} 1820 850 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l63 lab=on}
C {lab_pin.sym} 1820 880 0 1 {name=l64 lab=vdd}
T {clamp while off} 1870 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=out_nbias}
C {lab_pin.sym} 20 1130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l67 lab=off}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=vss}
T {clamp while off} 70 1080 0 0 0.2 0.2 {}
T {drive clamps and output equalizer while hold} -40 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1350 0 1 {name=l69 lab=pgate_p}
C {lab_pin.sym} 20 1290 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l71 lab=hold_b}
C {lab_pin.sym} 20 1320 0 1 {name=l72 lab=vdd}
T {pmos gate to vdd while hold} 70 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1350 0 1 {name=l73 lab=pgate_n}
C {lab_pin.sym} 380 1290 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 340 1320 0 0 {name=l75 lab=hold_b}
C {lab_pin.sym} 380 1320 0 1 {name=l76 lab=vdd}
T {pmos gate to vdd while hold} 430 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1290 0 1 {name=l77 lab=ngate_p}
C {lab_pin.sym} 740 1350 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 700 1320 0 0 {name=l79 lab=hold}
C {lab_pin.sym} 740 1320 0 1 {name=l80 lab=vss}
T {nmos gate to vss while hold} 790 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1290 0 1 {name=l81 lab=ngate_n}
C {lab_pin.sym} 1100 1350 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 1100 1320 0 1 {name=l84 lab=vss}
T {nmos gate to vss while hold} 1150 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1320 0 0 {name=M18 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1290 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 1460 1350 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 1420 1320 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 1460 1320 0 1 {name=l88 lab=vss}
T {lvt, on at mid-supply when cold} 1510 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1320 0 0 {name=M19 L=0.35 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1350 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1820 1290 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 1780 1320 0 0 {name=l91 lab=hold_b}
C {lab_pin.sym} 1820 1320 0 1 {name=l92 lab=vdd}
T {lvt, covers the upper common mode} 1870 1300 0 0 0.2 0.2 {}
