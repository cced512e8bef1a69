ketlia VREFB buffer loop gain, light load and parked capacitors

.include $ROOT/circuit/bias.sp

vdda VDDA 0 {vdd}

* REFERENCE STRING
* 20 uA in the same rppd units as the bias cell, so VREF and the cascode bias follow the corner.
istring VDDA CASCODE dc 20u
xstring1 CASCODE S1 0 rppd w=2u l=76.6u b=0
xstring2 S1 VREF 0 rppd w=2u l=76.6u b=0
xstring3 VREF 0 0 rppd w=2u l=613u b=0
vpd PD_H 0 0
vpdb PDB_H 0 {vdd}

* BIAS
ibias VDDA nbias dc 5u
xbias_diode nbias nbias 0 0 sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* LOOP BREAKS
* The inverting input is a gate, so a 1 Gohm feedback resistor sets the operating point and a 1 F
* capacitor injects the test signal without loading the output.
xlight VREF inn_light out_light CASCODE nbias PD_H PDB_H VDDA 0 bias_buffer
rbreak_light out_light inn_light 1g
cbreak_light inn_light inj_light 1
vinj_light inj_light 0 dc 0 ac 1
ccmfb_light out_light 0 100f
cwire_light out_light 0 200f

xparked VREF inn_parked out_parked CASCODE nbias PD_H PDB_H VDDA 0 bias_buffer
rbreak_parked out_parked inn_parked 1g
cbreak_parked inn_parked inj_parked 1
vinj_parked inj_parked 0 dc 0 ac 1
ccmfb_parked out_parked 0 100f
cwire_parked out_parked 0 200f
rswitch_parked out_parked plates 1k
cplates plates 0 100p

.control
set num_threads=1
save v(out_light) v(inn_light) v(out_parked) v(inn_parked)
ac dec 50 10 1g
let pm_light = 999
let pm_parked = 999
let gain_light = -v(out_light) / v(inn_light)
let gain_parked = -v(out_parked) / v(inn_parked)
let mag_light = db(gain_light)
let mag_parked = db(gain_parked)
let phase_light = 180 / pi * cph(gain_light)
let phase_parked = 180 / pi * cph(gain_parked)
meas ac dc_gain_db find mag_light at=10
meas ac fu_light when mag_light=0 fall=1
meas ac fu_parked when mag_parked=0 fall=1
meas ac ph_light find phase_light when mag_light=0 fall=1
meas ac ph_parked find phase_parked when mag_parked=0 fall=1
if (fu_light gt 10) and (fu_light lt 1g)
  let pm_light = 180 + ph_light
end
if (fu_parked gt 10) and (fu_parked lt 1g)
  let pm_parked = 180 + ph_parked
end
let vrefb_pm_deg = pm_light
if pm_parked lt vrefb_pm_deg
  let vrefb_pm_deg = pm_parked
end
let fu_light_mhz = fu_light / 1e6
let fu_parked_mhz = fu_parked / 1e6
echo "vrefb_dc_gain_db = $&dc_gain_db"
echo "vrefb_fu_light_mhz = $&fu_light_mhz"
echo "vrefb_fu_parked_mhz = $&fu_parked_mhz"
echo "vrefb_pm_light_deg = $&pm_light"
echo "vrefb_pm_parked_deg = $&pm_parked"
echo "vrefb_pm_deg = $&vrefb_pm_deg"
.endc
.end
