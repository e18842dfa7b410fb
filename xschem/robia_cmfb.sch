v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {opin.sym} -400 160 0 0 {name=p5 lab=cm_ctrl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cm_nbias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=off}
C {ipin.sym} -400 280 0 0 {name=p8 lab=on}
T {output sense} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cm_sense}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {50 kohm sense} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=cm_sense}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vss}
T {50 kohm sense} 410 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=cm_sense}
T {feed-forward, 200 fF against 30 fF on cm_sense} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1080 30 0 1 {name=l10 lab=cm_sense}
T {feed-forward, 200 fF against 30 fF on cm_sense} 1130 -20 0 0 0.2 0.2 {}
T {switched mid-supply divider} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=divider_top}
C {lab_pin.sym} 20 190 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=off}
C {lab_pin.sym} 20 220 0 1 {name=l14 lab=vdd}
T {divider open while off} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 220 0 0 {name=R3 W=0.35 L=98.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 190 0 1 {name=l15 lab=divider_top}
C {lab_pin.sym} 360 250 0 1 {name=l16 lab=cm_ref}
C {lab_pin.sym} 340 220 0 0 {name=l17 lab=vss}
T {100 kohm} 410 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R4 W=0.35 L=98.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 190 0 1 {name=l18 lab=cm_ref}
C {lab_pin.sym} 720 250 0 1 {name=l19 lab=divider_bottom}
C {lab_pin.sym} 700 220 0 0 {name=l20 lab=vss}
T {100 kohm} 770 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 190 0 1 {name=l21 lab=divider_bottom}
C {lab_pin.sym} 1100 250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l23 lab=on}
C {lab_pin.sym} 1100 220 0 1 {name=l24 lab=vss}
T {divider open while off} 1150 200 0 0 0.2 0.2 {}
T {error amplifier} -40 340 0 0 0.3 0.3 {}
T {the load mirror and the cm_ctrl mirror are built from equal fingers at l 0.5 because their ratios set
the balanced fold current. Single fingers of unequal width moved the product by 25% between -40 C and 125 C} 400 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M3 L=0.5 W=28.8 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l25 lab=cm_nbias}
C {lab_pin.sym} 20 470 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l27 lab=cm_nbias}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=vss}
T {cm_nbias diode, tail 7/6, 2.4 um fingers} 70 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 410 0 1 {name=l29 lab=cm_nbias}
C {lab_pin.sym} 380 470 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l31 lab=off}
C {lab_pin.sym} 380 440 0 1 {name=l32 lab=vss}
T {clamp while off} 430 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M5 L=0.5 W=33.6 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 410 0 1 {name=l33 lab=cm_tail}
C {lab_pin.sym} 740 470 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l35 lab=cm_nbias}
C {lab_pin.sym} 740 440 0 1 {name=l36 lab=vss}
T {tail, 20 uA, wide for hot margin, 2.4 um fingers} 790 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 440 0 0 {name=M6 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 410 0 1 {name=l37 lab=cm_load_s}
C {lab_pin.sym} 1100 470 0 1 {name=l38 lab=cm_tail}
C {lab_pin.sym} 1060 440 0 0 {name=l39 lab=cm_sense}
C {lab_pin.sym} 1100 440 0 1 {name=l40 lab=vss}
T {sense side, 2 x 2 um, l 0.5 for pm_cmfb over mismatch} 1150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 440 0 0 {name=M7 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 410 0 1 {name=l41 lab=cm_load_r}
C {lab_pin.sym} 1460 470 0 1 {name=l42 lab=cm_tail}
C {lab_pin.sym} 1420 440 0 0 {name=l43 lab=cm_ref}
C {lab_pin.sym} 1460 440 0 1 {name=l44 lab=vss}
T {reference side, 2 x 2 um, l 0.5 for pm_cmfb over mismatch} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M8 L=0.5 W=2.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 1 {name=l45 lab=cm_load_s}
C {lab_pin.sym} 1820 410 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l47 lab=cm_load_s}
C {lab_pin.sym} 1820 440 0 1 {name=l48 lab=vdd}
T {l 0.5, tracks m10} 1870 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M9 L=0.5 W=5.8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=cm_load_r}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l51 lab=cm_load_r}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
T {l 0.5, two m10 fingers} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M10 L=0.5 W=17.4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 690 0 1 {name=l53 lab=cm_ctrl}
C {lab_pin.sym} 380 630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 340 660 0 0 {name=l55 lab=cm_load_r}
C {lab_pin.sym} 380 660 0 1 {name=l56 lab=vdd}
T {3 x m9, equal fingers, current for the cm_ctrl pole} 430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M11 L=0.5 W=12.6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 630 0 1 {name=l57 lab=cm_ctrl}
C {lab_pin.sym} 740 690 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l59 lab=cm_ctrl}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=vss}
T {cmfb fold part master, 3/4 of m25, for the cm_ctrl pole} 790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=cm_ctrl}
C {lab_pin.sym} 1100 690 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l63 lab=off}
C {lab_pin.sym} 1100 660 0 1 {name=l64 lab=vss}
T {clamp while off} 1150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 690 0 1 {name=l65 lab=cm_load_s}
C {lab_pin.sym} 1460 630 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 660 0 0 {name=l67 lab=on}
C {lab_pin.sym} 1460 660 0 1 {name=l68 lab=vdd}
T {clamp while off} 1510 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 690 0 1 {name=l69 lab=cm_load_r}
C {lab_pin.sym} 1820 630 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1780 660 0 0 {name=l71 lab=on}
C {lab_pin.sym} 1820 660 0 1 {name=l72 lab=vdd}
T {clamp while off} 1870 640 0 0 0.2 0.2 {}
