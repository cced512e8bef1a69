ketlia front end, loop gains and closed-loop bandwidths

.include $ROOT/circuit/frontend.sp
.include $ROOT/circuit/bias.sp

.param vdet_on = 3.1

vdda VDDA 0 {vdd}
vref VREF 0 1.6
vrefb VREFB 0 1.6
vpd PD_H 0 0
vpdb PDB_H 0 {vdd}

* REBUILT FRONT END
* The post-amplifier cell loads VTIA as in the macro.
* rleak1 and rleak2 give the integrators a finite DC gain of 100, so that the operating
* point converges. Their poles at 5 Hz and 0.16 Hz (x25 in fast-settle) shift no margin
* by more than half a degree.
* Normal mode with the fast-settle switches left out. Each loop can be opened at one of
* four points (driver node, load node): TIA output, int1 output, int2 output and the input
* of the first reducer, which only the DC loop passes.
.subckt loop_normal IIN DET TIAD TIAL I1D I1L I2D I2L R1D R1L VREF VREFB PD_H PDB_H VDDA VSSA
xota VREF IIN TIAD ibt PD_H PDB_H VDDA VSSA tia_ota
xrf IIN TIAL VSSA rppd w=1u l=934u b=0
xcf IIN TIAL cap_cmim w=12.1u l=12.1u
rdet IIN DET 15k
cdet IIN DET 5p
xpost TIAL VREFB postp postn VREFB ibp PD_H PDB_H VDDA VSSA postamp
ibp ibp VSSA 5u
xrdc IIN I2L VSSA rppd w=2u l=76.6u b=0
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
xcf IIN TIAL cap_cmim w=12.1u l=12.1u
rdet IIN DET 15k
cdet IIN DET 5p
xpost TIAL VREFB postp postn VREFB ibp PD_H PDB_H VDDA VSSA postamp
ibp ibp VSSA 5u
xrdc IIN I2L VSSA rppd w=2u l=76.6u b=0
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

xfast IINF VREF TIAF TIAF I1F I1F I2F I2F TIAF RFL VREF VREFB PD_H PDB_H VDDA 0 loop_fast
vpfast RFL TIAF dc 0 ac 0
ipfast 0 TIAF dc 0 ac 0

xred1 G1D G1L VREF PD_H PDB_H VDDA 0 loop_reducer ratio=10
vpred1 G1L G1D dc 0 ac 0
ipred1 0 G1D dc 0 ac 0

xred2 G2D G2L VREF PD_H PDB_H VDDA 0 loop_reducer ratio=100
vpred2 G2L G2D dc 0 ac 0
ipred2 0 G2D dc 0 ac 0


* POST-AMPLIFIER LOOPS
* The post-amplifier is rebuilt from its own parts, opened at the summing nodes and at the CMFB
* gate line, with both demodulators and their loads in place and the clocks static.
ipost_bias post_ib 0 dc 5u
vpost_tia post_tia 0 1.6
rpost_tia post_tia post_inp 100
xpost_fbp post_inp post_sump post_outp 0 postamp_feedback
xpost_fbn VREFB post_sumn post_outn 0 postamp_feedback
xpost_ota post_gp post_gn post_outp post_outn VREFB post_cmout post_cmctl post_ib PD_H PDB_H VDDA 0 postamp_ota
cwire_post_sump post_sump 0 50f
cwire_post_sumn post_sumn 0 50f
cwire_post_outp post_outp 0 100f
cwire_post_outn post_outn 0 100f
vprobep post_gp post_sump dc 0 ac 0
vproben post_gn post_sumn dc 0 ac 0
iprobep 0 post_sump dc 0 ac 0
iproben 0 post_sumn dc 0 ac 0
vprobec post_cmctl post_cmout dc 0 ac 0
iprobec 0 post_cmout dc 0 ac 0
xpost_demi post_outp post_outn post_ip post_in VDDA 0 VDDA 0 demod
xpost_demq post_outp post_outn post_qp post_qn 0 VDDA VDDA 0 demod
cpost_ip post_ip 0 10p
cpost_in post_in 0 10p
cpost_qp post_qp 0 10p
cpost_qn post_qn 0 10p

* A second copy takes the common-mode injection, so both loops are measured in the same runs.
ipostcm_bias postcm_ib 0 dc 5u
vpostcm_tia postcm_tia 0 1.6
rpostcm_tia postcm_tia postcm_inp 100
xpostcm_fbp postcm_inp postcm_sump postcm_outp 0 postamp_feedback
xpostcm_fbn VREFB postcm_sumn postcm_outn 0 postamp_feedback
xpostcm_ota postcm_gp postcm_gn postcm_outp postcm_outn VREFB postcm_cmout postcm_cmctl postcm_ib PD_H PDB_H VDDA 0 postamp_ota
cwire_postcmcm_sump postcm_sump 0 50f
cwire_postcmcm_sumn postcm_sumn 0 50f
cwire_postcmcm_outp postcm_outp 0 100f
cwire_postcmcm_outn postcm_outn 0 100f
vprobecmp postcm_gp postcm_sump dc 0 ac 0
vprobecmn postcm_gn postcm_sumn dc 0 ac 0
iprobecmp 0 postcm_sump dc 0 ac 0
iprobecmn 0 postcm_sumn dc 0 ac 0
vprobecm postcm_cmctl postcm_cmout dc 0 ac 0
iprobecm 0 postcm_cmout dc 0 ac 0
xpostcm_demi postcm_outp postcm_outn postcm_ip postcm_in VDDA 0 VDDA 0 demod
xpostcm_demq postcm_outp postcm_outn postcm_qp postcm_qn 0 VDDA VDDA 0 demod
cpostcm_ip postcm_ip 0 10p
cpostcm_in postcm_in 0 10p
cpostcm_qp postcm_qp 0 10p
cpostcm_qn postcm_qn 0 10p

* VREFB BUFFER LOOP
* The string is rebuilt in the bias cell's rppd units, so VREF and the cascode bias follow the
* corner. The follower is opened between its output and its inverting input. The parked case
* hangs the DC loop's 100 pF on the output through the switch resistance.
ibuf_string VDDA buf_cascode dc 20u
xbuf_string1 buf_cascode buf_s1 0 rppd w=2u l=76.6u b=0
xbuf_string2 buf_s1 buf_ref 0 rppd w=2u l=76.6u b=0
xbuf_string3 buf_ref 0 0 rppd w=2u l=613u b=0
ibuf_bias VDDA buf_nbias dc 5u
xbuf_diode buf_nbias buf_nbias 0 0 sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbuf_light buf_ref buf_inn_light buf_out_light buf_cascode buf_nbias PD_H PDB_H VDDA 0 bias_buffer
vpbuf_light buf_inn_light buf_out_light dc 0 ac 0
ipbuf_light 0 buf_out_light dc 0 ac 0
cbuf_cmfb_light buf_out_light 0 100f
cwire_buf_light buf_out_light 0 200f
xbuf_parked buf_ref buf_inn_parked buf_out_parked buf_cascode buf_nbias PD_H PDB_H VDDA 0 bias_buffer
vpbuf_parked buf_inn_parked buf_out_parked dc 0 ac 0
ipbuf_parked 0 buf_out_parked dc 0 ac 0
cbuf_cmfb_parked buf_out_parked 0 100f
cwire_buf_parked buf_out_parked 0 200f
rbuf_switch buf_out_parked buf_plates 1k
cbuf_plates buf_plates 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The integrators defeat Newton's method, so every operating point comes from a 2 ms
* pseudo-transient.
optran 1 1 1 1u 2m 0

* VOLTAGE INJECTION
alter vptia acmag=1
alter vpint1 acmag=1
alter vpint2 acmag=1
alter vpint2z acmag=1
alter vpdc acmag=1
alter vpfast acmag=1
alter vpred1 acmag=1
alter vpred2 acmag=1
alter vpbuf_light acmag=1
alter vpbuf_parked acmag=1
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
alter @vprobecm[acmag] = 1
ac dec 40 1 1g

* CURRENT INJECTION
alter vptia acmag=0
alter vpint1 acmag=0
alter vpint2 acmag=0
alter vpint2z acmag=0
alter vpdc acmag=0
alter vpfast acmag=0
alter vpred1 acmag=0
alter vpred2 acmag=0
alter vpbuf_light acmag=0
alter vpbuf_parked acmag=0
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @vprobecm[acmag] = 0
alter iptia acmag=1
alter ipint1 acmag=1
alter ipint2 acmag=1
alter ipint2z acmag=1
alter ipdc acmag=1
alter ipfast acmag=1
alter ipred1 acmag=1
alter ipred2 acmag=1
alter ipbuf_light acmag=1
alter ipbuf_parked acmag=1
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
alter @iprobecm[acmag] = 1
ac dec 40 1 1g

* RETURN RATIOS
* Tian's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv from the voltage run and Ti
* from the current run.
let tv = -ac1.v(tiad)/ac1.v(tial)
let ti = -(1 + ac2.vptia#branch)/ac2.vptia#branch
let t_tia = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i1d)/ac1.v(i1l)
let ti = -(1 + ac2.vpint1#branch)/ac2.vpint1#branch
let t_int1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i2d)/ac1.v(i2l)
let ti = -(1 + ac2.vpint2#branch)/ac2.vpint2#branch
let t_int2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(i2zd)/ac1.v(i2zl)
let ti = -(1 + ac2.vpint2z#branch)/ac2.vpint2z#branch
let t_int2z = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(tian)/ac1.v(rdl)
let ti = -(1 + ac2.vpdc#branch)/ac2.vpdc#branch
let t_dc = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(g1d)/ac1.v(g1l)
let ti = -(1 + ac2.vpred1#branch)/ac2.vpred1#branch
let t_red1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(g2d)/ac1.v(g2l)
let ti = -(1 + ac2.vpred2#branch)/ac2.vpred2#branch
let t_red2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(tiaf)/ac1.v(rfl)
let ti = -(1 + ac2.vpfast#branch)/ac2.vpfast#branch
let t_fast = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac1.v(post_sump) - ac1.v(post_sumn))/(ac1.v(post_gp) - ac1.v(post_gn))
let iy = -(ac2.vprobep#branch - ac2.vproben#branch)
let ti = (2 - iy)/iy
let t_post = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(postcm_cmout)/ac1.v(postcm_cmctl)
let iy = -ac2.vprobecm#branch
let ti = (1 - iy)/iy
let t_cmfb = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(buf_out_light)/ac1.v(buf_inn_light)
let ti = -(1 + ac2.vpbuf_light#branch)/ac2.vpbuf_light#branch
let t_vrefb_light = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(buf_out_parked)/ac1.v(buf_inn_parked)
let ti = -(1 + ac2.vpbuf_parked#branch)/ac2.vpbuf_parked#branch
let t_vrefb_parked = (tv*ti - 1)/(tv + ti + 2)

* CLOSED LOOP
let z_tia = ac1.v(tiac)
let h_dcloop = (ac1.v(iinc) - ac1.v(i2c))/10e3

wrdata loops.txt t_tia t_int1 t_int2 t_int2z t_dc t_fast t_red1 t_red2 t_post t_cmfb t_vrefb_light t_vrefb_parked z_tia h_dcloop
.endc
.end
