* robia_core: folded-cascode input stage, class-AB output and common-mode feedback

.subckt robia_core vdd vss vg_p vg_n outp outn fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias
+ cm_nbias off on hold hold_b sense_p sense_n

* pgate and ngate are the output gates, driven by the cascodes and tied by the floating pair
* the floating gates sit directly on the class-AB stacks at out_nbias and out_pbias
xinput vdd vss vg_p vg_n fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias cm_ctrl
+ pgate_p ngate_p pgate_n ngate_n off on hold_b robia_input

xoutput vdd vss outp outn pgate_p ngate_p pgate_n ngate_n out_nbias out_pbias off on hold hold_b robia_output

* cm_ctrl drives the cmfb part of the bottom folding sources
* the sense inputs are joined to the outputs one level up, so a stability bench can open the common-mode loop at the outputs
xcmfb vdd vss sense_p sense_n cm_ctrl cm_nbias off on robia_cmfb

.ends robia_core
