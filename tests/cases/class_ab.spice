* class-AB output stage with its stacks and floating pairs, as leaf schematics
.subckt robia vdd vss outp outn out_pbias out_nbias on hold_b
xcore vdd vss outp outn out_pbias out_nbias on hold_b robia_core
.ends
.subckt robia_core vdd vss outp outn out_pbias out_nbias on hold_b
xinput vdd vss out_pbias out_nbias pgate_p ngate_p pgate_n ngate_n hold_b input_part
xoutput vdd vss outp outn pgate_p ngate_p pgate_n ngate_n out_nbias out_pbias on output_part
.ends
.subckt output_part vdd vss outp outn pgate_p ngate_p pgate_n ngate_n out_nbias out_pbias on
XM1 head_p on vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=100 nf=12 mult=1 m=1
XM2 head_n on vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=100 nf=12 mult=1 m=1
XM3 outp pgate_p head_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=21.6 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM4 outn pgate_n head_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=21.6 nf=6 mult=1 m=1
XM5 outp ngate_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=18 nf=6 mult=1 m=1
XM6 outn ngate_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=18 nf=6 mult=1 m=1
XM7 stack_head on vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=16.7 nf=2 mult=1 m=1
XM8 stack_p stack_p stack_head vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.6 nf=1 mult=1 m=1
XM9 out_pbias out_pbias stack_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=28 nf=4 mult=1 m=1
XM10 out_nbias out_nbias stack_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=12 nf=4 mult=1 m=1
XM11 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 mult=1 m=1
XM12 out_pbias on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XR1 miller_p pgate_p vss sky130_fd_pr__res_high_po W=1 L=17 mult=1 m=1
.ends
.subckt input_part vdd vss out_pbias out_nbias pgate_p ngate_p pgate_n ngate_n hold_b
XM29 float_drain_p out_pbias pgate_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.42 W=42 nf=6 mult=1 m=1
XM30 pgate_p out_nbias float_source_p vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=18 nf=6 mult=1 m=1
XM31 float_drain_n out_pbias pgate_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.42 W=42 nf=6 mult=1 m=1
XM32 pgate_n out_nbias float_source_n vss sky130_fd_pr__nfet_01v8_lvt L=0.42 W=18 nf=6 mult=1 m=1
XM33 float_drain_p hold_b ngate_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 mult=1 m=1
XM34 float_source_p hold_b ngate_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 mult=1 m=1
XM35 float_drain_n hold_b ngate_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 mult=1 m=1
XM36 float_source_n hold_b ngate_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 mult=1 m=1
.ends
* the same core as an extraction gives it: flat, renumbered, fingers merged in groups, drains and sources either way round
.subckt robia_flat vdd vss outp outn out_pbias out_nbias on hold_b
xcore vdd vss outp outn out_pbias out_nbias on hold_b robia_core_flat
.ends
.subckt robia_core_flat vdd vss outp outn out_pbias out_nbias on hold_b
X0 xoutput_head_p on vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8.35 l=0.25 mult=12 m=12
X1 vdd on xoutput_head_n vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8.35 l=0.25 mult=12 m=12
X2 outp pgate_p xoutput_head_p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.89 as=1.044 ps=7.78 w=3.6 l=0.5 mult=2 m=2
X3 xoutput_head_p pgate_p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.89 as=0.522 ps=3.89 w=3.6 l=0.5 mult=4 m=4
X4 xoutput_head_n pgate_n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.89 as=0.522 ps=3.89 w=3.6 l=0.5 mult=6 m=6
X5 vss ngate_p outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.35 mult=3 m=3
X6 outp ngate_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.35 mult=3 m=3
X7 outn ngate_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.35 mult=6 m=6
X8 vdd on xoutput_stack_head vdd sky130_fd_pr__pfet_01v8 ad=2.4 pd=17.3 as=1.2 ps=8.6 w=8.35 l=0.25 mult=2 m=2
X9 xoutput_stack_p xoutput_stack_p xoutput_stack_head vdd sky130_fd_pr__pfet_01v8_lvt ad=1.04 pd=7.78 as=1.04 ps=7.78 w=3.6 l=0.5 mult=1 m=1
X10 xoutput_stack_p out_pbias out_pbias vdd sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.58 as=1.015 ps=7.29 w=7 l=0.35 mult=2 m=2
X11 out_pbias out_pbias xoutput_stack_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35 mult=2 m=2
X12 out_nbias out_nbias xoutput_stack_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.35 mult=4 m=4
X13 xoutput_stack_n xoutput_stack_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.35 mult=1 m=1
X14 out_pbias on vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X15 pgate_p out_pbias xinput_float_drain_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.42 mult=2 m=2
X16 xinput_float_drain_p out_pbias pgate_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.42 mult=4 m=4
X17 xinput_float_drain_n out_pbias pgate_n vdd sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.42 mult=6 m=6
X18 xinput_float_source_p out_nbias pgate_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.42 mult=2 m=2
X19 pgate_p out_nbias xinput_float_source_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.42 mult=4 m=4
X20 pgate_n out_nbias xinput_float_source_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.42 mult=6 m=6
X21 ngate_p hold_b xinput_float_drain_p vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15 mult=4 m=4
X22 xoutput_miller_p pgate_p vss sky130_fd_pr__res_high_po w=1 l=17
.ends
