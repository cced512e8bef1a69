ketlia supply rejection, VDDA at 150 kHz to VTIA and to the post-amplifier output in normal mode

.include $ROOT/circuit/bias.sp
.include $ROOT/circuit/frontend.sp
.include $ROOT/circuit/postamp.sp
.include $ROOT/circuit/demod.sp

.param t_pd = 2u t_ref = {2u + 6 / 150k} t_loop = {2u + 20 / 150k}

* SUPPLIES AND SEQUENCE
* The controls are products of VDDA and a 0-to-1 waveform, so a high control carries VDDA's ripple
* as a level shifter's output does. PD falls at 2 us, FS_REF after 6 cycles and FS_LOOP after 20.
* The edges take 100 ns, because with 2 ns edges the transient stops on a too small timestep.
vdda VDDA 0 dc {vdd} ac 0
vddd VDDD 0 {vddd}
vpd_on pd_on 0 pwl(0 1 {t_pd} 1 {t_pd + 100n} 0)
vfsr_on fsr_on 0 pwl(0 1 {t_ref} 1 {t_ref + 100n} 0)
vfsl_on fsl_on 0 pwl(0 1 {t_loop} 1 {t_loop + 100n} 0)
bpd PD_H 0 v = v(VDDA) * v(pd_on)
bpdb PDB_H 0 v = v(VDDA) * (1 - v(pd_on))
bfsr FSR_H 0 v = v(VDDA) * v(fsr_on)
bfsrb FSRB_H 0 v = v(VDDA) * (1 - v(fsr_on))
bfsl FSL_H 0 v = v(VDDA) * v(fsl_on)
bfslb FSLB_H 0 v = v(VDDA) * (1 - v(fsl_on))

* REFERENCE CURRENT
iref_bench 0 iref_diode dc 10u
xiref_diode iref_diode iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out iref_pin iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* DETECTOR
* The bias source sits 1.5 V above this corner's VREF, taken from a replica bias cell on a quiet
* supply as in the chain's harness. A source that followed the macro's own VREF would hide every
* path through VREF, which is where most of the ripple went.
xreplica iref_rep 0 vdda_rep vdda_rep 0 vref_rep vrefb_rep vrefb_rep vdda_rep vdda_rep vdda_rep
+ pdx_rep pdxb_rep porb_rep VDDD vdda_rep 0 bias
vdda_rep vdda_rep 0 {vdd}
iref_rep iref_rep 0 dc 10u
bdet det 0 v = v(vref_rep) + 1.5
rdet IIN det 15k
cdet IIN det 5p
iin 0 IIN dc 0 ac 0

* MACRO WITHOUT ITS LOGIC
* The blocks are joined as in the macro, with the demodulators' clocks held static (I straight, Q
* crossed).
xbias iref_pin PD_H PDB_H FSR_H FSRB_H VREF VREFB VREFB ib_tia ib_dcl ib_post pdx_h pdxb_h porb_d
+ VDDD VDDA 0 bias
cwire_porb porb_d 0 10f
xfe IIN VTIA VTIA VTIA INT1 INT1 INT2 INT2 PARK PARK GATE1 GATE1 GATE2 GATE2
+ VREF VREFB ib_tia ib_dcl FSL_H FSLB_H FSR_H FSRB_H pdx_h pdxb_h VDDA 0 frontend
xpost VTIA VTIA post_p post_n VREFB ib_post FSR_H FSRB_H pdx_h pdxb_h VDDA 0 postamp
xdemod_i post_p post_n outip outin VDDA 0 VDDA 0 demod
xdemod_q post_p post_n outqp outqn 0 VDDA VDDA 0 demod
cout_ip outip 0 10p
cout_in outin 0 10p
cout_qp outqp 0 10p
cout_qn outqn 0 10p

* The settling transient stops with 'timestep too small' at the default trtol.
.option trtol=1

.control
set num_threads=1

if $?rejection_settled

* SECOND PASS: OPERATING POINT AND AC
* Newton's method alone, from every node of the settled transient, with the controls at their
* final levels. A failed Newton solution is an ngspice error and voids the run.
  optran 1 0 0 0 1m 0
  option itl1=2000
  alter vpd_on dc=0
  alter vfsr_on dc=0
  alter vfsl_on dc=0
  op
  let e_op = v(VTIA) - v(VREF)
  let residual_uv = 1e6 * abs(e_op - tran1.e_end)
  echo "vtia_residual_uv = $&residual_uv"
  if length(e_op) ne 1 or residual_uv gt 500
    echo "supply_rejection: operating point not settled, no AC run"
  else

* Transimpedance to VTIA and to the post-amplifier output, then VDDA to both
    alter iin acmag=1
    ac lin 1 150k 150k
    alter iin acmag=0
    alter vdda acmag=1
    ac lin 1 150k 150k
    alter vdda acmag=0
    let zt = mag(ac1.v(VTIA))
    let zpost = mag(ac1.v(post_p) - ac1.v(post_n))
    let vtia = mag(ac2.v(VTIA))
    let post = mag(ac2.v(post_p) - ac2.v(post_n))
    let vref = mag(ac2.v(VREF))
    let zt_kohm = zt / 1e3
    let zpost_mohm = zpost / 1e6
    let vtia_uv_per_mv = 1e3 * vtia
    let post_uv_per_mv = 1e3 * post
    let vref_uv_per_mv = 1e3 * vref
    let vtia_na_per_mv = 1e6 * vtia / zt
    let post_na_per_mv = 1e6 * post / zpost
    echo "zt_kohm = $&zt_kohm"
    echo "zpost_mohm = $&zpost_mohm"
    echo "vref_uv_per_mv = $&vref_uv_per_mv"
    echo "vtia_uv_per_mv = $&vtia_uv_per_mv"
    echo "post_uv_per_mv = $&post_uv_per_mv"
    echo "vtia_na_per_mv = $&vtia_na_per_mv"
    echo "post_na_per_mv = $&post_na_per_mv"
  end
  rusage time
else

* FIRST PASS: SETTLING TRANSIENT
* Newton's method fails in power-down, so the start comes straight from a short transient op.
  set rejection_settled
  optran 0 0 0 0.1u 20u 0
  save VTIA VREF
  let t_end = 3m
  tran 0.1u $&t_end 0 1u
  let e = v(VTIA) - v(VREF)
  let e_end = e[length(e) - 1]
  let t_drift = t_end - 100u
  meas tran e_before find e at=$&t_drift
  let drift_uv = 1e6 * abs(e_end - e_before)
  let vtia_mv = 1e3 * e_end
  echo "vtia_mv = $&vtia_mv"
  echo "vtia_drift_uv = $&drift_uv"
  rusage time

* A run that still moves VTIA by more than 100 uV in its last 100 us, or leaves it more than
* 200 mV from VREF, gives no figure. At ss_cold the DC loop has a second, stuck state with VTIA
* near VSSA, and its rejection means nothing.
  if drift_uv gt 100 or abs(e_end) gt 0.2
    echo "supply_rejection: the DC loop has not settled, no AC run"
  else

* The second pass reads the deck that signoff wrote (run.sp) again with node sets from the end of
* this transient, because ngspice takes node sets only from a netlist. The shunt there lets
* Newton's method converge at ss_cold.
    wrnodev rejection_settled.ic
    shell sed -n -e "s/^[.]ic /.nodeset /" -e "w rejection_settled.ns" rejection_settled.ic
    echo ".include rejection_settled.ns" > rejection_tail.sp
    echo ".option rshunt=1e15" >> rejection_tail.sp
    echo ".END" >> rejection_tail.sp
    shell sed -n -e "/^[.]end$/d" -e "w rejection_settled.sp" run.sp rejection_tail.sp
    source rejection_settled.sp
  end
end
.endc
.end
