.subckt ketlia IIN IREF CLKI CLKQ PD OUTIP OUTIN OUTQP OUTQN VDDA VDDD VSSA

* LEVEL SHIFTERS
xls_pd PD pd_h pdb_h VDDD VDDA VSSA level_shifter
xls_clki CLKI clki_h clkib_h VDDD VDDA VSSA level_shifter
xls_clkq CLKQ clkq_h clkqb_h VDDD VDDA VSSA level_shifter
xls_fsref fs_ref fsr_h fsrb_h VDDD VDDA VSSA level_shifter
xls_fsloop fs_loop fsl_h fslb_h VDDD VDDA VSSA level_shifter

* BIAS AND REFERENCES
xbias IREF pd_h pdb_h fsr_h fsrb_h vref vrefb vrefb ib_tia ib_dcl ib_post pdx_h pdxb_h porb_d VDDD VDDA VSSA bias

* SIGNAL PATH
xfrontend IIN vtia vtia vtia int1 int1 int2 int2 park park gate1 gate1 gate2 gate2
+ vref vrefb ib_tia ib_dcl fsl_h fslb_h fsr_h fsrb_h pdx_h pdxb_h VDDA VSSA frontend
xpostamp vtia vtia post_p post_n vrefb ib_post fsr_h fsrb_h pdx_h pdxb_h VDDA VSSA postamp
xdemod_i post_p post_n OUTIP OUTIN clki_h clkib_h VDDA VSSA demod
xdemod_q post_p post_n OUTQP OUTQN clkq_h clkqb_h VDDA VSSA demod

* WIRE LOADS
* Estimates for routes across a macro of about 1 x 1 mm at 0.1 fF/um, the VTIA route kept short
cwire_vtia vtia VSSA 30f
cwire_post_p post_p VSSA 100f
cwire_post_n post_n VSSA 100f
cwire_clki clki_h VSSA 50f
cwire_clkib clkib_h VSSA 50f
cwire_clkq clkq_h VSSA 50f
cwire_clkqb clkqb_h VSSA 50f
cwire_fsr fsr_h VSSA 100f
cwire_fsrb fsrb_h VSSA 100f
cwire_fsl fsl_h VSSA 100f
cwire_fslb fslb_h VSSA 100f
cwire_pd pd_h VSSA 100f
cwire_pdb pdb_h VSSA 100f
cwire_pdx pdx_h VSSA 100f
cwire_pdxb pdxb_h VSSA 100f
cwire_vref vref VSSA 100f
cwire_vrefb vrefb VSSA 100f
cwire_ib_tia ib_tia VSSA 50f
cwire_ib_dcl ib_dcl VSSA 50f
cwire_ib_post ib_post VSSA 50f
cwire_fs_ref fs_ref VSSA 10f
cwire_fs_loop fs_loop VSSA 10f

* SEQUENCER
* The bridges switch at one threshold, half of VDDD. With a band between in_low and in_high an edge
* passes through x, which Icarus takes as a second rising edge.
aseq_in [porb_d PD CLKI] [seq_por_n seq_pd seq_clki] seq_adc
aseq [seq_por_n seq_pd seq_clki] [seq_fs_loop seq_fs_ref] seq_rtl
aseq_out [seq_fs_loop seq_fs_ref] [fs_loop fs_ref] seq_dac
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
* The bridge's edges take 1 ns. With 200 ps, FS_REF's fall 1.3 ns after a CLKI edge stopped the chain
* at ff_hot on a too small timestep.
.model seq_dac dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

.ends ketlia
