ketlia front end, loop gains and closed-loop bandwidths

.include $ROOT/circuit/frontend.sp

.param vdet_on = 3.1

vdda VDDA 0 {vdd}
vref VREF 0 1.6
vrefb VREFB 0 1.6
vpd PD_H 0 0
vpdb PDB_H 0 {vdd}

* REBUILT FRONT END
* rleak1 and rleak2 give the integrators a finite DC gain of 100, so that the operating
* point converges. Their poles at 5 Hz and 0.16 Hz (x25 in fast-settle) shift no margin
* by more than half a degree.
* Normal mode with the fast-settle switches left out. Each loop can be opened at one of
* four points (driver node, load node): TIA output, int1 output, int2 output and the input
* of the first reducer, which only the DC loop passes.
.subckt loop_normal IIN DET TIAD TIAL I1D I1L I2D I2L R1D R1L VREF VREFB PD_H PDB_H VDDA VSSA
xota VREF IIN TIAD ibt PD_H PDB_H VDDA VSSA tia_ota
xrf IIN TIAL VSSA rppd w=1u l=934u b=0
xcf IIN TIAL cap_cmim w=13.4u l=13.4u
rdet IIN DET 15k
cdet IIN DET 5p
xrpost TIAL VREF VSSA rppd w=1u l=583.5u b=0
xrdc IIN I2L VSSA rppd w=2u l=77.12u b=0
xred1 R1L sum1 VREF ibr1 PD_H PDB_H VDDA VSSA reducer ratio=10
xint1 VREF sum1 I1D ibi1 PD_H PDB_H VDDA VSSA integrator lzero=77.12u
xc1fast sum1 I1L cap_cmim w=28.28u l=28.28u
xc1park0 sum1 I1L cap_cmim w=69.28u l=69.28u
xc1park1 sum1 I1L cap_cmim w=69.28u l=69.28u
xc1park2 sum1 I1L cap_cmim w=69.28u l=69.28u
xc1park3 sum1 I1L cap_cmim w=69.28u l=69.28u
xred2 I1L sum2 VREF ibr2 PD_H PDB_H VDDA VSSA reducer ratio=100
xint2 VREF sum2 I2D ibi2 PD_H PDB_H VDDA VSSA integrator
xc2fast sum2 I2L cap_cmim w=51.64u l=51.64u
xc2park0 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park1 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park2 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park3 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park4 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park5 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park6 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park7 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park8 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park9 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park10 sum2 I2L cap_cmim w=73.03u l=73.03u
xc2park11 sum2 I2L cap_cmim w=73.03u l=73.03u
xczfast sum2 I1L cap_cmim w=12.65u l=12.65u
xczpark sum2 I1L cap_cmim w=61.97u l=61.97u
cwire_iin IIN VSSA 300f
cwire_vtia TIAL VSSA 200f
cwire_sum1 sum1 VSSA 100f
cwire_sum2 sum2 VSSA 100f
rleak1 sum1 I1L 1g
rleak2 sum2 I2L 10g
ibt ibt VSSA 5u
ibi1 ibi1 VSSA 0.5u
ibi2 ibi2 VSSA 5u
ibr1 ibr1 VSSA 2u
ibr2 ibr2 VSSA 2u
.ends

* Fast-settle: each capacitor divided by 25, the parked parts between VREFB and the
* tracking resistors.
.subckt loop_fast IIN DET TIAD TIAL I1D I1L I2D I2L R1D R1L VREF VREFB PD_H PDB_H VDDA VSSA
xota VREF IIN TIAD ibt PD_H PDB_H VDDA VSSA tia_ota
xrf IIN TIAL VSSA rppd w=1u l=934u b=0
xcf IIN TIAL cap_cmim w=13.4u l=13.4u
rdet IIN DET 15k
cdet IIN DET 5p
xrpost TIAL VREF VSSA rppd w=1u l=583.5u b=0
xrdc IIN I2L VSSA rppd w=2u l=77.12u b=0
xred1 R1L sum1 VREF ibr1 PD_H PDB_H VDDA VSSA reducer ratio=10
xint1 VREF sum1 I1D ibi1 PD_H PDB_H VDDA VSSA integrator lzero=77.12u
xc1fast sum1 I1L cap_cmim w=28.28u l=28.28u
xtrack1 I1L track1 VSSA rppd w=1u l=194u b=0
xc1park0 VREFB track1 cap_cmim w=69.28u l=69.28u
xc1park1 VREFB track1 cap_cmim w=69.28u l=69.28u
xc1park2 VREFB track1 cap_cmim w=69.28u l=69.28u
xc1park3 VREFB track1 cap_cmim w=69.28u l=69.28u
xred2 I1L sum2 VREF ibr2 PD_H PDB_H VDDA VSSA reducer ratio=100
xint2 VREF sum2 I2D ibi2 PD_H PDB_H VDDA VSSA integrator
xc2fast sum2 I2L cap_cmim w=51.64u l=51.64u
xtrack2 I2L track2 VSSA rppd w=1u l=77.6u b=0
xc2park0 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park1 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park2 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park3 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park4 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park5 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park6 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park7 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park8 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park9 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park10 VREFB track2 cap_cmim w=73.03u l=73.03u
xc2park11 VREFB track2 cap_cmim w=73.03u l=73.03u
xczfast sum2 I1L cap_cmim w=12.65u l=12.65u
xczpark VREFB track1 cap_cmim w=61.97u l=61.97u
cwire_iin IIN VSSA 300f
cwire_vtia TIAL VSSA 200f
cwire_sum1 sum1 VSSA 100f
cwire_sum2 sum2 VSSA 100f
rleak1 sum1 I1L 1g
rleak2 sum2 I2L 10g
ibt ibt VSSA 5u
ibi1 ibi1 VSSA 0.5u
ibi2 ibi2 VSSA 5u
ibr1 ibr1 VSSA 2u
ibr2 ibr2 VSSA 2u
.ends

* REDUCER HOLDING LOOP
* Opened at the amplifier output; the input sits at VREF and the output on a virtual ground.
.subckt loop_reducer GD GL VREF PD_H PDB_H VDDA VSSA ratio=10
xamp VREF hold GD bias VDDA VSSA reducer_amp
xcore VREF out VREF hold GL bias PD_H PDB_H VDDA VSSA reducer_core ratio={ratio}
vout out VSSA 1.6
ib bias VSSA 2u
.ends

* CLOSED LOOP
xcl IINC VREF TIAC TIAC I1C I1C I2C I2C TIAC TIAC VREF VREFB PD_H PDB_H VDDA 0 loop_normal
iin 0 IINC dc 0 ac 1
vdeton DETON 0 {vdet_on}

* PROBES
* Tian double injection: vp* in series from driver to load, ip* into the driver node.
xtia IINT VREF TIAD TIAL I1T I1T I2T I2T TIAL TIAL VREF VREFB PD_H PDB_H VDDA 0 loop_normal
vptia TIAL TIAD dc 0 ac 0
iptia 0 TIAD dc 0 ac 0

xint1 IINA VREF TIAA TIAA I1D I1L I2A I2A TIAA TIAA VREF VREFB PD_H PDB_H VDDA 0 loop_normal
vpint1 I1L I1D dc 0 ac 0
ipint1 0 I1D dc 0 ac 0

xint2 IINB DETON TIAB TIAB I1B I1B I2D I2L TIAB TIAB VREF VREFB PD_H PDB_H VDDA 0 loop_normal
vpint2 I2L I2D dc 0 ac 0
ipint2 0 I2D dc 0 ac 0

xint2z IINZ VREF TIAZ TIAZ I1Z I1Z I2ZD I2ZL TIAZ TIAZ VREF VREFB PD_H PDB_H VDDA 0 loop_normal
vpint2z I2ZL I2ZD dc 0 ac 0
ipint2z 0 I2ZD dc 0 ac 0

xdc IIND VREF TIAN TIAN I1N I1N I2N I2N TIAN RDL VREF VREFB PD_H PDB_H VDDA 0 loop_normal
vpdc RDL TIAN dc 0 ac 0
ipdc 0 TIAN dc 0 ac 0

* The fast-settle copy only finds its operating point by a transient, so it stays unpowered
* until the normal-mode runs are done and then gets two runs of its own.
evddf VDDF 0 VDDA 0 0
edetf DETF 0 VREF 0 0
vpdf PDF_H 0 0
evpdbf PDBF_H 0 VDDA 0 0
xfast IINF DETF TIAF TIAF I1F I1F I2F I2F TIAF RFL VREF VREFB PDF_H PDBF_H VDDF 0 loop_fast
vpfast RFL TIAF dc 0 ac 0
ipfast 0 TIAF dc 0 ac 0

xred1 G1D G1L VREF PD_H PDB_H VDDA 0 loop_reducer ratio=10
vpred1 G1L G1D dc 0 ac 0
ipred1 0 G1D dc 0 ac 0

xred2 G2D G2L VREF PD_H PDB_H VDDA 0 loop_reducer ratio=100
vpred2 G2L G2D dc 0 ac 0
ipred2 0 G2D dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 1u 2m 0
save IINC TIAC I2C TIAD TIAL I1D I1L I2D I2L I2ZD I2ZL TIAN RDL TIAF RFL G1D G1L G2D G2L vptia#branch vpint1#branch vpint2#branch vpint2z#branch vpdc#branch vpfast#branch vpred1#branch vpred2#branch

* VOLTAGE INJECTION
alter vptia acmag=1
alter vpint1 acmag=1
alter vpint2 acmag=1
alter vpint2z acmag=1
alter vpdc acmag=1
alter vpred1 acmag=1
alter vpred2 acmag=1
ac dec 40 1 100meg

* CURRENT INJECTION
alter vptia acmag=0
alter vpint1 acmag=0
alter vpint2 acmag=0
alter vpint2z acmag=0
alter vpdc acmag=0
alter vpred1 acmag=0
alter vpred2 acmag=0
alter iptia acmag=1
alter ipint1 acmag=1
alter ipint2 acmag=1
alter ipint2z acmag=1
alter ipdc acmag=1
alter ipred1 acmag=1
alter ipred2 acmag=1
ac dec 40 1 100meg

* FAST-SETTLE RUNS
alter iptia acmag=0
alter ipint1 acmag=0
alter ipint2 acmag=0
alter ipint2z acmag=0
alter ipdc acmag=0
alter ipred1 acmag=0
alter ipred2 acmag=0
alter iin acmag=0
alter evddf gain=1
alter evpdbf gain=1
alter edetf gain=1
alter vpfast acmag=1
ac dec 40 10 100meg
alter vpfast acmag=0
alter ipfast acmag=1
ac dec 40 10 100meg
setplot ac4
let tv = -ac3.v(tiaf)/ac3.v(rfl)
let ti = -(1 + i(vpfast))/i(vpfast)
let t_fast = (tv*ti - 1)/(tv + ti + 2)
let fr = real(frequency)
let npts = length(fr)
let mag = db(t_fast)
let pha = 180/pi*cph(t_fast)
let dcloop_fast_pm_deg = -999
let k = 1
while k < npts
  if mag[k-1] ge 0 and mag[k] lt 0 and fr[k] lt 1e6
    let pm = 180 + pha[k]
    let dcloop_fast_pm_deg = pm - 360*floor((pm + 180)/360)
  end
  let k = k + 1
end
echo "dcloop_fast_pm_deg = $&dcloop_fast_pm_deg"

* LOOP GAINS
setplot ac2
let tv = -ac1.v(tiad)/ac1.v(tial)
let ti = -(1 + i(vptia))/i(vptia)
let t_tia = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i1d)/ac1.v(i1l)
let ti = -(1 + i(vpint1))/i(vpint1)
let t_int1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i2d)/ac1.v(i2l)
let ti = -(1 + i(vpint2))/i(vpint2)
let t_int2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i2zd)/ac1.v(i2zl)
let ti = -(1 + i(vpint2z))/i(vpint2z)
let t_int2z = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(tian)/ac1.v(rdl)
let ti = -(1 + i(vpdc))/i(vpdc)
let t_dc = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(g1d)/ac1.v(g1l)
let ti = -(1 + i(vpred1))/i(vpred1)
let t_red1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(g2d)/ac1.v(g2l)
let ti = -(1 + i(vpred2))/i(vpred2)
let t_red2 = (tv*ti - 1)/(tv + ti + 2)

* PHASE MARGINS
* The highest unity crossing counts for the amplifiers, the highest below 100 kHz for the
* DC loop. A loop that never crosses prints -999.
let fr = real(frequency)
let npts = length(fr)
foreach name t_tia t_int1 t_int2 t_int2z t_dc t_red1 t_red2
  let mag = db($name)
  let pha = 180/pi*cph($name)
  let pm = -999
  let fmax = 1e9
  if '$name' eq 't_dc'
    let fmax = 1e5
  end
  let k = 1
  while k < npts
    if mag[k-1] ge 0 and mag[k] lt 0 and fr[k] lt fmax
      let pm = 180 + pha[k]
      let pm = pm - 360*floor((pm + 180)/360)
    end
    let k = k + 1
  end
  let pm_$name = pm
end
let tia_pm_deg = pm_t_tia
let int1_pm_deg = pm_t_int1
let int2_pm_deg = min(pm_t_int2, pm_t_int2z)
let dcloop_pm_deg = pm_t_dc
let aux_red_pm_deg = min(pm_t_red1, pm_t_red2)

echo "tia_pm_deg = $&tia_pm_deg"
echo "int1_pm_deg = $&int1_pm_deg"
echo "int2_pm_deg = $&int2_pm_deg"
echo "dcloop_pm_deg = $&dcloop_pm_deg"
echo "aux_red_pm_deg = $&aux_red_pm_deg"
echo "int2_pm_100ua = $&pm_t_int2"
echo "int2_pm_0ua = $&pm_t_int2z"
echo "red1_pm = $&pm_t_red1"
echo "red2_pm = $&pm_t_red2"

* CLOSED LOOP
setplot ac1
let fr = real(frequency)
let npts = length(fr)
let zt = db(v(tiac))
let href = 0
let k = 0
while k < npts
  if fr[k] le 150e3
    let href = zt[k]
  end
  let k = k + 1
end
let tia_bw_mhz = -999
let k = 1
while k < npts
  if fr[k] gt 150e3 and zt[k] lt href - 3 and tia_bw_mhz lt 0
    let tia_bw_mhz = fr[k]/1e6
  end
  let k = k + 1
end
let hdc = db((v(iinc) - v(i2c))/10e3)
let dcloop_bw_khz = -999
let k = 1
while k < npts
  if hdc[k] lt hdc[0] - 3 and dcloop_bw_khz lt 0
    let dcloop_bw_khz = fr[k]/1e3
  end
  let k = k + 1
end

echo "tia_bw_mhz = $&tia_bw_mhz"
echo "dcloop_bw_khz = $&dcloop_bw_khz"
.endc
.end
