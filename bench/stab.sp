robia stab: differential and common-mode loop gain by Middlebrook double injection at the outputs
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

* the default reltol loses dynamic gmin stepping at -40 C, and the transient fallback leaves slow lines unsettled.
* At ff, -40 C and bias code 0 the fallback stalled with no shunt; 1 Tohm on every node lets it finish.
* KLU: with ngspice's default solver the fallback failed its time step at ff, -40 C, 1.9 V and the low input common mode.
.option reltol=1e-4 rshunt=1e12 klu

* the macro's blocks with each output opened between the output stage (drive) and its loads
xref vdd 0 pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0 ibias_mon off on hold hold_b
+ in_nbias in_pbias in_ptail out_nbias out_pbias cm_nbias os_nbias robia_ref
xcore vdd 0 vg_p vg_n drive_p drive_n fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias
+ cm_nbias off on hold hold_b outp outn robia_core
xosdac vdd 0 os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 os_nbias off on
+ fold_p fold_n robia_osdac
xgain 0 inp inn vg_p vg_n outp outn robia_gain
cw_vg_p vg_p 0 15f
cw_vg_n vg_n 0 15f
cw_outp outp 0 25f
cw_outn outn 0 25f

* probes: series voltage with its positive side on the loads, shunt current into the loads
vinj_p outp drive_p dc 0 ac 0
vinj_n outn drive_n dc 0 ac 0
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0

vpd pd_src 0 0
rpd pd_src pd 50
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
save v(outp) v(outn) v(drive_p) v(drive_n) i(vinj_p) i(vinj_n)

* differential: voltage, then current
alter @vinj_p[acmag] = 0.5
alter @vinj_n[acmag] = 0.5
alter @vinj_n[acphase] = 180
ac dec 40 10k 2g
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = 0.5
alter @iinj_n[acphase] = 180
ac dec 40 10k 2g

* common mode: voltage, then current
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @iinj_n[acphase] = 0
alter @vinj_p[acmag] = 0.5
alter @vinj_n[acmag] = 0.5
alter @vinj_n[acphase] = 0
ac dec 40 10k 2g
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = 0.5
ac dec 40 10k 2g

let tv_dm = -(ac1.v(drive_p)-ac1.v(drive_n))/(ac1.v(outp)-ac1.v(outn))
let id_dm = ac2.i(vinj_p)-ac2.i(vinj_n)
let ti_dm = id_dm/(1-id_dm)
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(ac3.v(drive_p)+ac3.v(drive_n))/(ac3.v(outp)+ac3.v(outn))
let id_cm = ac4.i(vinj_p)+ac4.i(vinj_n)
let ti_cm = id_cm/(1-id_cm)
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)

let tdm_db = db(t_dm)
let tdm_deg = 180/pi*cph(t_dm)
let tcm_db = db(t_cm)
let tcm_deg = 180/pi*cph(t_cm)
meas ac fc_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_deg at=$&fc_dm
meas ac fc_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_deg at=$&fc_cm
meas ac dc_dm_db find tdm_db at=10k
meas ac dc_cm_db find tcm_db at=10k
let pm_main_deg = 180 + ph_dm
let pm_cmfb_deg = 180 + ph_cm
let fc_main_mhz = fc_dm/1e6
let fc_cmfb_mhz = fc_cm/1e6
echo "pm_main_deg = $&pm_main_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "fc_main_mhz = $&fc_main_mhz"
echo "fc_cmfb_mhz = $&fc_cmfb_mhz"
echo "loop_dc_main_db = $&dc_dm_db"
echo "loop_dc_cmfb_db = $&dc_cm_db"
.endc
.end
