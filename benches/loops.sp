ketlia loops, each opened on the cells at a driver and load pin pair

.include $ROOT/circuit/bias.sp
.include $ROOT/circuit/frontend.sp
.include $ROOT/circuit/postamp.sp
.include $ROOT/circuit/demod.sp

.param t_pd = 2u t_ref = {2u + 6 / 150k} t_loop = {2u + 20 / 150k}

* FRONT END WITH ITS BIAS, LOAD AND DETECTOR
* The post-amplifier is placed from its own cells as postamp joins them, the OTA, the feedback
* networks and the reference buffer with its low-pass, so that its summing nodes and its CMFB
* line can be opened.
.subckt loop_system IIN VTIA VTIA_D RED1_IN INT1 INT1_D INT2 INT2_D PARK PARK_D GATE1 GATE1_D GATE2 GATE2_D
+ VREF VREFB VREFB_D SUMP GP SUMN GN CMOUT CMCTL PD_H PDB_H FSL_H FSLB_H FSR_H FSRB_H VDDA VDDD VSSA vdet=1.5
iref_bench VSSA iref_diode dc 10u
xiref_diode iref_diode iref_diode VSSA VSSA sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out iref_pin iref_diode VSSA VSSA sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xbias iref_pin PD_H PDB_H FSR_H FSRB_H VREF VREFB VREFB_D ib_tia ib_dcl ib_post pdx_h pdxb_h porb_d VDDD VDDA VSSA bias
cwire_porb porb_d VSSA 10f ; the sequencer's input in the macro, which a bridge models without a load

bdet det VSSA v = v(VREF) + {vdet}
rdet IIN det 15k
cdet IIN det 5p

xfe IIN VTIA VTIA_D RED1_IN INT1 INT1_D INT2 INT2_D PARK PARK_D GATE1 GATE1_D GATE2 GATE2_D
+ VREF VREFB ib_tia ib_dcl FSL_H FSLB_H FSR_H FSRB_H pdx_h pdxb_h VDDA VSSA frontend

xfbp VTIA SUMP outp VSSA postamp_feedback
xlp VTIA LP VSSA rppd w=0.5u l=1969u b=0 ; 1 Mohm, 10 us with the caps below
xlp_cap1 LP VSSA cap_cmim w=58u l=58u ; 2 x 5 pF
xlp_cap2 LP VSSA cap_cmim w=58u l=58u
xbuf LP REF REF ib_post pdx_h pdxb_h VDDA VSSA postamp_buffer

xshort_n VTIA FSR_H LP VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshort_p VTIA FSRB_H LP VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdummy_n LP FSRB_H LP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half size, takes the release charge on LP
xdummy_p LP FSR_H LP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfbn REF SUMN outn VSSA postamp_feedback
cwire_lp LP VSSA 50f
cwire_ref REF VSSA 100f
xota GP GN outp outn VREFB CMOUT CMCTL ib_post pdx_h pdxb_h VDDA VSSA postamp_ota
cwire_sump SUMP VSSA 50f
cwire_sumn SUMN VSSA 50f
cwire_outp outp VSSA 100f
cwire_outn outn VSSA 100f

* Clocks held static, I commutator straight and Q crossed
xdemod_i outp outn outip outin VDDA VSSA VDDA VSSA demod
xdemod_q outp outn outqp outqn VSSA VDDA VDDA VSSA demod
cout_ip outip VSSA 10p
cout_in outin VSSA 10p
cout_qp outqp VSSA 10p
cout_qn outqn VSSA 10p
.ends

* SUPPLIES AND SEQUENCE
* The transient wakes every copy as the sequencer does: PD falls, FS_REF falls after 6 cycles and
* FS_LOOP after 20. The second pass sets each control to the level where its waveform ends. The
* edges take 100 ns, because with 2 ns edges the transient stops on a too small timestep when PD
* falls.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vpd PD_H 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 100n} 0)
vpdb PDB_H 0 pwl(0 0 {t_pd} 0 {t_pd + 100n} {vdd})
vfsr FSR_H 0 pwl(0 {vdd} {t_ref} {vdd} {t_ref + 100n} 0)
vfsrb FSRB_H 0 pwl(0 0 {t_ref} 0 {t_ref + 100n} {vdd})
vfsl FSL_H 0 pwl(0 {vdd} {t_loop} {vdd} {t_loop + 100n} 0)
vfslb FSLB_H 0 pwl(0 0 {t_loop} 0 {t_loop + 100n} {vdd})

* PROBES
* Tian's double injection at each break: vp* in series from driver to load, ip* into the driver.
* Every probe is zero at DC, so the operating point is that of the joined macro.

* NORMAL MODE, 100 UA
xn n_iin n_vtia n_vtiad n_red1 n_int1 n_int1d n_int2 n_int2d n_park n_park n_g1 n_g1d n_g2 n_g2d
+ n_vref n_vrefb n_vrefbd n_sump n_gp n_sumn n_gn n_cmout n_cmctl
+ PD_H PDB_H FSL_H FSLB_H FSR_H FSRB_H VDDA VDDD 0 loop_system vdet=1.5
iac 0 n_iin dc 0 ac 0
vptia n_vtia n_vtiad dc 0 ac 0
iptia 0 n_vtiad dc 0 ac 0
vpdc n_red1 n_vtia dc 0 ac 0
ipdc 0 n_vtia dc 0 ac 0
vpint1 n_int1 n_int1d dc 0 ac 0
ipint1 0 n_int1d dc 0 ac 0
vpint2 n_int2 n_int2d dc 0 ac 0
ipint2 0 n_int2d dc 0 ac 0
vpred1 n_g1 n_g1d dc 0 ac 0
ipred1 0 n_g1d dc 0 ac 0
vpred2 n_g2 n_g2d dc 0 ac 0
ipred2 0 n_g2d dc 0 ac 0
vpvrefb n_vrefb n_vrefbd dc 0 ac 0
ipvrefb 0 n_vrefbd dc 0 ac 0
vpsump n_gp n_sump dc 0 ac 0
vpsumn n_gn n_sumn dc 0 ac 0
ipsump 0 n_sump dc 0 ac 0
ipsumn 0 n_sumn dc 0 ac 0
vpcm n_cmctl n_cmout dc 0 ac 0
ipcm 0 n_cmout dc 0 ac 0

* NORMAL MODE, NO DETECTOR BIAS
xz z_iin z_vtia z_vtia z_vtia z_int1 z_int1 z_int2 z_int2d z_park z_park z_g1 z_g1 z_g2 z_g2
+ z_vref z_vrefb z_vrefb z_sump z_sump z_sumn z_sumn z_cm z_cm
+ PD_H PDB_H FSL_H FSLB_H FSR_H FSRB_H VDDA VDDD 0 loop_system vdet=0
vpint2z z_int2 z_int2d dc 0 ac 0
ipint2z 0 z_int2d dc 0 ac 0

* FAST-SETTLE, FS_LOOP HELD HIGH
xf f_iin f_vtia f_vtia f_red1 f_int1 f_int1 f_int2 f_int2 f_park f_park f_g1 f_g1 f_g2 f_g2
+ f_vref f_vrefb f_vrefb f_sump f_sump f_sumn f_sumn f_cm f_cm
+ PD_H PDB_H VDDA 0 FSR_H FSRB_H VDDA VDDD 0 loop_system vdet=1.5
vpfast f_red1 f_vtia dc 0 ac 0
ipfast 0 f_vtia dc 0 ac 0

* PARK, FS_REF AND FS_LOOP HELD HIGH, 100 UA
xp p_iin p_vtia p_vtia p_vtia p_int1 p_int1 p_int2 p_int2 p_park p_parkd p_g1 p_g1d p_g2 p_g2d
+ p_vref p_vrefb p_vrefbd p_sump p_sump p_sumn p_sumn p_cm p_cm
+ PD_H PDB_H VDDA 0 VDDA 0 VDDA VDDD 0 loop_system vdet=1.5
vppark p_park p_parkd dc 0 ac 0
ippark 0 p_parkd dc 0 ac 0
vpred1p p_g1 p_g1d dc 0 ac 0
ipred1p 0 p_g1d dc 0 ac 0
vpred2p p_g2 p_g2d dc 0 ac 0
ipred2p 0 p_g2d dc 0 ac 0
vpvrefbp p_vrefb p_vrefbd dc 0 ac 0
ipvrefbp 0 p_vrefbd dc 0 ac 0

* PARK, NO DETECTOR BIAS
xq q_iin q_vtia q_vtia q_vtia q_int1 q_int1 q_int2 q_int2 q_park q_parkd q_g1 q_g1d q_g2 q_g2d
+ q_vref q_vrefb q_vrefbd q_sump q_sump q_sumn q_sumn q_cm q_cm
+ PD_H PDB_H VDDA 0 VDDA 0 VDDA VDDD 0 loop_system vdet=0
vpparkz q_park q_parkd dc 0 ac 0
ipparkz 0 q_parkd dc 0 ac 0
vpred1pz q_g1 q_g1d dc 0 ac 0
ipred1pz 0 q_g1d dc 0 ac 0
vpred2pz q_g2 q_g2d dc 0 ac 0
ipred2pz 0 q_g2d dc 0 ac 0
vpvrefbpz q_vrefb q_vrefbd dc 0 ac 0
ipvrefbpz 0 q_vrefbd dc 0 ac 0

* The settling transient stops with 'timestep too small' at the default trtol.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if $?loops_settled

* SECOND PASS: OPERATING POINT
* Newton's method alone, started from every node of the settled transient. A failed Newton
* solution stops the run with an error, because gmin and source stepping and the transient op
* are all switched off.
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
  let settled = 0
  let unsettled = 0
  foreach copy n z f p q
    let e_op = v({$copy}_vtia) - v({$copy}_vref)
    let vtia_mv = 1000 * e_op
    let residual_uv = 1e6 * abs(e_op - tran1.e_end_{$copy})
    let drift_uv = 1e6 * abs(tran1.e_end_{$copy} - tran1.e_before_{$copy})
    let int2_v = v({$copy}_int2)
    let int2_residual_mv = 1000 * abs(int2_v - tran1.int2_end_{$copy})
    echo "vtia_{$copy}_mv = $&vtia_mv"
    echo "vtia_residual_{$copy}_uv = $&residual_uv"
    echo "vtia_drift_{$copy}_uv = $&drift_uv"
    echo "int2_{$copy}_v = $&int2_v"
    echo "int2_residual_{$copy}_mv = $&int2_residual_mv"
    if length(e_op) eq 1
      let settled = settled + 1
    end
    if residual_uv gt 500 or int2_residual_mv gt 5 or drift_uv gt 100
      let unsettled = unsettled + 1
    end
  end
  if settled ne 5 or unsettled ne 0
    echo "loops: operating point not settled, no loop measured"
  else
    echo "loops: operating point settled"

* CLOSED LOOP
    alter iac acmag=1
    ac dec 40 1 1g
    alter iac acmag=0
    let z_tia = v(n_vtia)
    let h_dcloop = (v(n_iin) - v(n_int2)) / 10e3

* OPEN LOOPS
* Two runs a slot, voltage injection then current injection, with one probe of each copy.

* TIA, INT2 AT 0 UA, FAST-SETTLE AND PARK
    alter vptia acmag=1
    alter vpint2z acmag=1
    alter vpfast acmag=1
    alter vppark acmag=1
    alter vpparkz acmag=1
    ac dec 40 1 1g
    alter vptia acmag=0
    alter vpint2z acmag=0
    alter vpfast acmag=0
    alter vppark acmag=0
    alter vpparkz acmag=0
    alter iptia acmag=1
    alter ipint2z acmag=1
    alter ipfast acmag=1
    alter ippark acmag=1
    alter ipparkz acmag=1
    ac dec 40 1 1g
    alter iptia acmag=0
    alter ipint2z acmag=0
    alter ipfast acmag=0
    alter ippark acmag=0
    alter ipparkz acmag=0

* DC LOOP AND FIRST REDUCERS IN PARK
    alter vpdc acmag=1
    alter vpred1p acmag=1
    alter vpred1pz acmag=1
    ac dec 40 1 1g
    alter vpdc acmag=0
    alter vpred1p acmag=0
    alter vpred1pz acmag=0
    alter ipdc acmag=1
    alter ipred1p acmag=1
    alter ipred1pz acmag=1
    ac dec 40 1 1g
    alter ipdc acmag=0
    alter ipred1p acmag=0
    alter ipred1pz acmag=0

* INT1 AND SECOND REDUCERS IN PARK
    alter vpint1 acmag=1
    alter vpred2p acmag=1
    alter vpred2pz acmag=1
    ac dec 40 1 1g
    alter vpint1 acmag=0
    alter vpred2p acmag=0
    alter vpred2pz acmag=0
    alter ipint1 acmag=1
    alter ipred2p acmag=1
    alter ipred2pz acmag=1
    ac dec 40 1 1g
    alter ipint1 acmag=0
    alter ipred2p acmag=0
    alter ipred2pz acmag=0

* INT2 AND VREFB IN PARK
    alter vpint2 acmag=1
    alter vpvrefbp acmag=1
    alter vpvrefbpz acmag=1
    ac dec 40 1 1g
    alter vpint2 acmag=0
    alter vpvrefbp acmag=0
    alter vpvrefbpz acmag=0
    alter ipint2 acmag=1
    alter ipvrefbp acmag=1
    alter ipvrefbpz acmag=1
    ac dec 40 1 1g
    alter ipint2 acmag=0
    alter ipvrefbp acmag=0
    alter ipvrefbpz acmag=0

* FIRST REDUCER
    alter vpred1 acmag=1
    ac dec 40 1 1g
    alter vpred1 acmag=0
    alter ipred1 acmag=1
    ac dec 40 1 1g
    alter ipred1 acmag=0

* SECOND REDUCER
    alter vpred2 acmag=1
    ac dec 40 1 1g
    alter vpred2 acmag=0
    alter ipred2 acmag=1
    ac dec 40 1 1g
    alter ipred2 acmag=0

* VREFB BUFFER
    alter vpvrefb acmag=1
    ac dec 40 1 1g
    alter vpvrefb acmag=0
    alter ipvrefb acmag=1
    ac dec 40 1 1g
    alter ipvrefb acmag=0

* POST-AMPLIFIER, DIFFERENTIAL
    alter vpsump acmag=1
    alter vpsumn acmag=-1
    ac dec 40 1 1g
    alter vpsump acmag=0
    alter vpsumn acmag=0
    alter ipsump acmag=1
    alter ipsumn acmag=-1
    ac dec 40 1 1g
    alter ipsump acmag=0
    alter ipsumn acmag=0

* POST-AMPLIFIER CMFB
    alter vpcm acmag=1
    ac dec 40 1 1g
    alter vpcm acmag=0
    alter ipcm acmag=1
    ac dec 40 1 1g
    alter ipcm acmag=0

* RETURN RATIOS
* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv from the voltage run and Ti from the current run.
    let tv = -ac2.v(n_vtiad) / ac2.v(n_vtia)
    let ti = -(1 + ac3.vptia#branch) / ac3.vptia#branch
    let t_tia = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac2.v(z_int2d) / ac2.v(z_int2)
    let ti = -(1 + ac3.vpint2z#branch) / ac3.vpint2z#branch
    let t_int2z = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac2.v(f_vtia) / ac2.v(f_red1)
    let ti = -(1 + ac3.vpfast#branch) / ac3.vpfast#branch
    let t_fast = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac2.v(p_parkd) / ac2.v(p_park)
    let ti = -(1 + ac3.vppark#branch) / ac3.vppark#branch
    let t_park = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac2.v(q_parkd) / ac2.v(q_park)
    let ti = -(1 + ac3.vpparkz#branch) / ac3.vpparkz#branch
    let t_parkz = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac4.v(n_vtia) / ac4.v(n_red1)
    let ti = -(1 + ac5.vpdc#branch) / ac5.vpdc#branch
    let t_dc = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac4.v(p_g1d) / ac4.v(p_g1)
    let ti = -(1 + ac5.vpred1p#branch) / ac5.vpred1p#branch
    let t_red1p = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac4.v(q_g1d) / ac4.v(q_g1)
    let ti = -(1 + ac5.vpred1pz#branch) / ac5.vpred1pz#branch
    let t_red1pz = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac6.v(n_int1d) / ac6.v(n_int1)
    let ti = -(1 + ac7.vpint1#branch) / ac7.vpint1#branch
    let t_int1 = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac6.v(p_g2d) / ac6.v(p_g2)
    let ti = -(1 + ac7.vpred2p#branch) / ac7.vpred2p#branch
    let t_red2p = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac6.v(q_g2d) / ac6.v(q_g2)
    let ti = -(1 + ac7.vpred2pz#branch) / ac7.vpred2pz#branch
    let t_red2pz = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac8.v(n_int2d) / ac8.v(n_int2)
    let ti = -(1 + ac9.vpint2#branch) / ac9.vpint2#branch
    let t_int2 = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac8.v(p_vrefbd) / ac8.v(p_vrefb)
    let ti = -(1 + ac9.vpvrefbp#branch) / ac9.vpvrefbp#branch
    let t_vrefbp = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac8.v(q_vrefbd) / ac8.v(q_vrefb)
    let ti = -(1 + ac9.vpvrefbpz#branch) / ac9.vpvrefbpz#branch
    let t_vrefbpz = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac10.v(n_g1d) / ac10.v(n_g1)
    let ti = -(1 + ac11.vpred1#branch) / ac11.vpred1#branch
    let t_red1 = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac12.v(n_g2d) / ac12.v(n_g2)
    let ti = -(1 + ac13.vpred2#branch) / ac13.vpred2#branch
    let t_red2 = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac14.v(n_vrefbd) / ac14.v(n_vrefb)
    let ti = -(1 + ac15.vpvrefb#branch) / ac15.vpvrefb#branch
    let t_vrefb = (tv * ti - 1) / (tv + ti + 2)
    let tv = -(ac16.v(n_sump) - ac16.v(n_sumn)) / (ac16.v(n_gp) - ac16.v(n_gn))
    let iy = -(ac17.vpsump#branch - ac17.vpsumn#branch)
    let ti = (2 - iy) / iy
    let t_post = (tv * ti - 1) / (tv + ti + 2)
    let tv = -ac18.v(n_cmout) / ac18.v(n_cmctl)
    let iy = -ac19.vpcm#branch
    let ti = (1 - iy) / iy
    let t_cmfb = (tv * ti - 1) / (tv + ti + 2)
    let z_tia = ac1.z_tia
    let h_dcloop = ac1.h_dcloop
    wrdata loops.txt t_tia t_int2z t_fast t_park t_parkz t_dc t_red1p t_red1pz t_int1 t_red2p t_red2pz t_int2 t_vrefbp t_vrefbpz t_red1 t_red2 t_vrefb t_post t_cmfb z_tia h_dcloop
    rusage time
  end
else

* FIRST PASS: SETTLING TRANSIENT
* Newton's method fails in power-down too, so the start comes straight from a short transient op.
  set loops_settled
  optran 0 0 0 0.1u 20u 0
  save n_vtia n_vref n_int2 z_vtia z_vref z_int2 f_vtia f_vref f_int2 p_vtia p_vref p_int2 q_vtia q_vref q_int2
  let t_end = 2m
  tran 0.1u $&t_end 0 1u
  let t_drift = t_end - 100u
  foreach copy n z f p q
    let e = v({$copy}_vtia) - v({$copy}_vref)
    let e_end_{$copy} = e[length(e) - 1]
    meas tran e_before_{$copy} find e at=$&t_drift
    let int2_end_{$copy} = v({$copy}_int2)[length(e) - 1]
  end
  rusage time

* The operating point of the AC runs is found by Newton's method from every node of this
* transient. ngspice takes node sets only from a netlist, so the deck that signoff wrote into the
* run folder (run.sp) is read again with them, and its control block takes the branch above. A
* listing of the deck can't stand in, because ngspice can't read back the model library's .if
* lines in it.

* A DC loop that still moves VTIA by more than 1 mV in the last 100 us of normal mode, ten of its
* time constants after release, or leaves it more than 200 mV from VREF, is taken as unstable: no
* AC run is made, and the marker file makes dcloop_pm_deg a failing figure.
  let swing_n = abs(e_end_n - e_before_n)
  if swing_n gt 1m or abs(e_end_n) gt 0.2
    echo "loops: the DC loop has not settled, VTIA moved $&swing_n V in 100 us"
    let marker = swing_n + abs(e_end_n)
    echo "$&marker" > loops_unsettled.txt
  else
    wrnodev loops_settled.ic
    shell sed -n -e "s/^[.]ic /.nodeset /" -e "w loops_settled.ns" loops_settled.ic
    echo ".include loops_settled.ns" > loops_tail.sp
    echo ".option rshunt=1e15" >> loops_tail.sp
    echo ".END" >> loops_tail.sp
    shell sed -n -e "/^[.]end$/d" -e "w loops_settled.sp" run.sp loops_tail.sp
    source loops_settled.sp
  end
end
.endc
.end
