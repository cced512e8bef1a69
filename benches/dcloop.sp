ketlia front end, TIA output shift from 0 to 100 uA detector bias

vdda VDDA 0 {vdd}
vref VREF 0 1.6
vrefb VREFB 0 1.6
vtap VTAP 0 0.6
* POWER-DOWN, PARK AND FAST-SETTLE RELEASE
vpd PD_H 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)
vpdb PDB_H 0 pwl(0 0 5u 0 5.02u {vdd})
vfsr FSR_H 0 pwl(0 {vdd} 45u {vdd} 45.02u 0)
vfsrb FSRB_H 0 pwl(0 0 45u 0 45.02u {vdd})
vnopark NOPARK_H 0 0
vnoparkb NOPARKB_H 0 {vdd}
vfsl FSL_H 0 pwl(0 {vdd} 75u {vdd} 75.02u 0)
vfslb FSLB_H 0 pwl(0 0 75u 0 75.02u {vdd})

* NO DETECTOR BIAS
* The park level assumes 100 uA, so this copy starts without park.
xfe0 IIN0 VTIA0 VREF VREFB VTAP IBT0 IBD0 FSL_H FSLB_H NOPARK_H NOPARKB_H PD_H PDB_H VDDA 0 frontend
ibt0 IBT0 0 5u
ibd0 IBD0 0 5u
rdet0 IIN0 DET0 15k
cdet0 IIN0 DET0 5p
vdet0 DET0 0 1.6

* 100 UA DETECTOR BIAS
xfe1 IIN1 VTIA1 VREF VREFB VTAP IBT1 IBD1 FSL_H FSLB_H FSR_H FSRB_H PD_H PDB_H VDDA 0 frontend
ibt1 IBT1 0 5u
ibd1 IBD1 0 5u
rdet1 IIN1 DET1 15k
cdet1 IIN1 DET1 5p
vdet1 DET1 0 3.1

.control
set num_threads=1
save vtia0 vtia1 xfe0.int1 xfe1.int1 xfe0.int2 xfe1.int2 iin0 iin1
tran 0.2u 3m 0 0.5u
meas tran mean0 avg v(vtia0) from=2.9m to=3m
meas tran mean1 avg v(vtia1) from=2.9m to=3m
let shift = 1000*(mean1 - mean0)
echo "shift_mv = $&shift"
.endc
.end
