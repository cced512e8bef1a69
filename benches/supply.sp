ketlia supply: active current after wake-up, then power-down with the detector bias off
.include $ROOT/circuit/ketlia.sp
.param t_release = 5.5u t_sleep = 200u i_signal = 5n
.include $ROOT/benches/harness.sp

.control
set num_threads=1
save i(vdda) i(vddd)
tran 20n 400u 0 20n
* Means over whole clock periods, after FS_LOOP has fallen and long after PD rose
meas tran ia_active avg i(vdda) from=140u to=180u
meas tran id_active avg i(vddd) from=140u to=180u
meas tran ia_pd avg i(vdda) from=360u to=400u
meas tran id_pd avg i(vddd) from=360u to=400u
let iact = -(ia_active + id_active) * 1e3
let ipd = -(ia_pd + id_pd) * 1e6
echo "iact_ma = $&iact"
echo "ipd_ua = $&ipd"
.endc
.end
