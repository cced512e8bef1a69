ketlia supply: active current after wake-up, then power-down with the detector bias off
.include $ROOT/circuit/ketlia.sp
.param t_release = 5.5u t_sleep = 190u i_signal = 5n
.include $ROOT/benches/harness.sp

.control
set num_threads=1
save i(vdda) i(vddd)
tran 20n 300u 0 20n
* Means over six clock periods, after FS_LOOP has fallen and 70 us after PD rose
meas tran ia_active avg i(vdda) from=140u to=180u
meas tran id_active avg i(vddd) from=140u to=180u
meas tran ia_pd avg i(vdda) from=260u to=300u
meas tran id_pd avg i(vddd) from=260u to=300u
let iact = -(ia_active + id_active) * 1e3
let ipd = -(ia_pd + id_pd) * 1e6
echo "iact_ma = $&iact"
echo "ipd_ua = $&ipd"
.endc
.end
