ketlia noise: input-referred current noise at 150 kHz of the continuous-time path

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE CURRENT
iref_ref vdda_bench iref_diode dc 10u
vdda_bench vdda_bench 0 {vdd}
xiref_diode iref_diode iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out iref_pin iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* DETECTOR
* The resistor is noiseless because the detector's own noise is excluded. Its bias source starts
* at 3.1 V and is set 1.5 V above this corner's VREF for the operating point of the noise run.
.param vdet_dc = 3.1
vdet det_source 0 dc {vdet_dc}
rdet iin det_source 15k noisy=0
cdet iin det_source 5p
iin_ac 0 iin dc 0 ac 1

* SEQUENCE
* The settling transient wakes the path as the sequencer does: PD falls, FS_REF falls after 6
* cycles and FS_LOOP after 20. The second pass sets each control to the level where its waveform
* ends.
.param t_pd = 2u t_ref = {2u + 6 / 150k} t_loop = {2u + 20 / 150k}
vpd pd_h 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 100n} 0)
vpdb pdb_h 0 pwl(0 0 {t_pd} 0 {t_pd + 100n} {vdd})
vfsr fsr_h 0 pwl(0 {vdd} {t_ref} {vdd} {t_ref + 100n} 0)
vfsrb fsrb_h 0 pwl(0 0 {t_ref} 0 {t_ref + 100n} {vdd})
vfsl fsl_h 0 pwl(0 {vdd} {t_loop} {vdd} {t_loop + 100n} 0)
vfslb fslb_h 0 pwl(0 0 {t_loop} 0 {t_loop + 100n} {vdd})

* CONTINUOUS-TIME PATH WITH ITS REAL BIAS
xbias iref_pin pd_h pdb_h fsr_h fsrb_h vref vrefb vrefb ib_tia ib_dcl ib_post pdx_h pdxb_h porb_d vddd vdda 0 bias
xfrontend iin vtia vtia vtia int1 int1 int2 int2 park park gate1 gate1 gate2 gate2
+ vref vrefb ib_tia ib_dcl fsl_h fslb_h fsr_h fsrb_h pdx_h pdxb_h vdda 0 frontend
xpostamp vtia vtia post_p post_n vrefb ib_post fsr_h fsrb_h pdx_h pdxb_h vdda 0 postamp

* DEMODULATORS, SWITCHES STATIC
xdemod_i post_p post_n outip outin vdda 0 vdda 0 demod
xdemod_q post_p post_n outqp outqn 0 vdda vdda 0 demod
cout_ip outip 0 10p
cout_in outin 0 10p
cout_qp outqp 0 10p
cout_qn outqn 0 10p

* The settling transient stops with 'timestep too small' at ss_cold at the default trtol.
.option trtol=1

.control
set num_threads=1

if $?noise_settled

* SECOND PASS: OPERATING POINT AND NOISE
* Newton's method alone, from every node of the settled transient, with the detector source moved
* to 1.5 V above the VREF that the transient ended at. gmin and source stepping and the transient
* op are off, so a failed solution ends the run.
  let vdet_value = tran1.vdet_new
  alterparam vdet_dc = $&vdet_value
  reset
  optran 1 0 0 0 1m 0
  option itl1=2000
  let high = @vdda[dc]
  alter vpd dc=0
  alter vpdb dc=$&high
  alter vfsr dc=0
  alter vfsrb dc=$&high
  alter vfsl dc=0
  alter vfslb dc=$&high
  op
  let vtia_mv = 1000 * (v(vtia) - v(vref))
  let int2_v = v(int2)
  echo "vtia_mv = $&vtia_mv"
  echo "int2_v = $&int2_v"
  noise v(post_p, post_n) iin_ac lin 1 150k 150k 1

* SETTLED OPERATING POINT
* A point with VTIA off VREF or int2 near a rail writes no contributions, so the figure fails.
  setplot noise1
  if abs(op1.vtia_mv) lt 20 and op1.int2_v gt 0.3 and op1.int2_v lt 0.9
    print all > contributions.txt
  else
    echo "noise: operating point not settled"
  end
  echo "note: in_parthz is an estimate from .noise of the continuous-time path at 150 kHz, switches static"
  rusage time
else

* FIRST PASS: SETTLING TRANSIENT
  set noise_settled
  optran 0 0 0 0.1u 20u 0
  save vtia vref int2
  tran 0.1u 2m 0 1u
  let vref_end = v(vref)[length(v(vref)) - 1]
  let vdet_new = vref_end + 1.5
  rusage time

* ngspice takes node sets only from a netlist, so the deck that signoff wrote into the run folder
* (run.sp) is read again with them and with a 1e15 ohm shunt on every node, which Newton's method
* needs at ss_cold where off switches leave nodes with almost no conductance.
  wrnodev noise_settled.ic
  shell sed -n -e "s/^[.]ic /.nodeset /" -e "w noise_settled.ns" noise_settled.ic
  echo ".include noise_settled.ns" > noise_tail.sp
  echo ".option rshunt=1e15" >> noise_tail.sp
  echo ".END" >> noise_tail.sp
  shell sed -n -e "/^[.]end$/d" -e "w noise_settled.sp" run.sp noise_tail.sp
  source noise_settled.sp
end
.endc
.end
