robia core_open: open-loop response of robia_core, biased by robia_ref, with 1 pF and its feedback resistors on each output
.include spice/robia_core.spice
.include spice/robia.spice

* the reference and the offset DAC are this bench's fixture, netlisted from their schematics by make
.include build/xschem/robia_ref.spice
.include build/xschem/robia_osdac.spice
.include bench/fixture.spice
.option reltol=1e-4

xref vdd 0 pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0 ibias_mon off on hold hold_b
+ in_nbias in_pbias in_ptail out_nbias out_pbias cm_nbias os_nbias robia_ref
xcore vdd 0 vg_p vg_n outp outn fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias
+ cm_nbias off on hold hold_b outp outn robia_core
xosdac vdd 0 os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 os_nbias off on
+ fold_p fold_n robia_osdac

* closed through its own feedback network; the core's gain is taken from its own input and output nodes
xgain 0 inp inn vg_p vg_n outp outn robia_gain
vinp inp_src 0 dc {vcm} ac 0.5
vinn inn_src 0 dc {vcm} ac -0.5
rinp inp_src inp 50
rinn inn_src inn 50

vpd pd_src 0 0
rpd pd_src pd 50

.control
option num_threads=1
save v(outp) v(outn) v(vg_p) v(vg_n)
ac dec 40 1k 2g
let a = (v(outp)-v(outn))/(v(vg_p)-v(vg_n))
let a_db = db(a)
let a_deg = 180/pi*cph(a)
meas ac a0_db find a_db at=1k
meas ac ugf when a_db=0 fall=1
meas ac phase_ugf find a_deg at=$&ugf
let ugf_mhz = ugf/1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_ugf_deg = $&phase_ugf"
.endc
.end
