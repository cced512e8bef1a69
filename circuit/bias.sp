.subckt bias_buffer INP INN OUT CASCODE NBIAS PD_H PDB_H VDDA VSSA

* INPUT PAIR
xbuf_tail TAIL NBIAS VSSA VSSA sg13_hv_nmos w=24u l=4u ng=6 as=4.8p ad=3.6p ps=34.4u pd=25.8u ; six units, 30 uA
xbuf_in_p DRAIN_P INP TAIL VSSA sg13_hv_nmos w=120u l=2u ng=12 as=19.5p ad=18p ps=169.8u pd=156u ; wide for gm and 1/f
xbuf_in_n DRAIN_N INN TAIL VSSA sg13_hv_nmos w=120u l=2u ng=12 as=19.5p ad=18p ps=169.8u pd=156u

* CASCODES AND LOAD
xbuf_cascode_p MIRROR CASCODE DRAIN_P VSSA sg13_hv_nmos w=16u l=1u ng=2 as=3.6p ad=2.4p ps=25.2u pd=16.6u ; 70 dB, so the follower error stays under 0.5 mV
xbuf_cascode_n OUT CASCODE DRAIN_N VSSA sg13_hv_nmos w=16u l=1u ng=2 as=3.6p ad=2.4p ps=25.2u pd=16.6u
xbuf_load_d MIRROR MIRROR VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2 as=3.6p ad=2.4p ps=25.2u pd=16.6u ; MIRROR stays above the cascode bias at ss_cold
xbuf_load_o OUT MIRROR VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2 as=3.6p ad=2.4p ps=25.2u pd=16.6u
xbuf_cap1 OUT VSSA cap_cmim w=58u l=58u ; 10 pF sets the dominant pole at light load
xbuf_cap2 OUT VSSA cap_cmim w=58u l=58u

* POWER-DOWN
xbuf_off_o OUT PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbuf_off_m MIRROR PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends bias_buffer

.subckt bias IREF PD_H PDB_H FSR_H FSRB_H VREF VREFB VREFB_D IB_TIA IB_DCL IB_POST PDX_H PDXB_H PORB_D VDDD VDDA VSSA

* REFERENCE DIODE
xiref_switch IREF PD_H PBIAS VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xiref_diode PBIAS PBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 as=1.8p ad=1.2p ps=12.9u pd=8.6u ; two 4u units at 5 uA each
xiref_off PBIAS PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* NMOS BIAS
xnref_feed NCASCODE PBIAS VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; one unit, 5 uA
xnref_stack NCASCODE NCASCODE NBIAS VSSA sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; keeps every mirror drain at the diode voltage
xnref_diode NBIAS NBIAS VSSA VSSA sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnref_off NBIAS PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BIAS OUTPUTS
xout_tia TIA_MID NBIAS VSSA VSSA sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcascode_tia IB_TIA NCASCODE TIA_MID VSSA sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xout_dcl DCL_MID NBIAS VSSA VSSA sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcascode_dcl IB_DCL NCASCODE DCL_MID VSSA sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xout_post POST_MID NBIAS VSSA VSSA sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcascode_post IB_POST NCASCODE POST_MID VSSA sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* REFERENCE STRING
xstring_src VCASCODE PBIAS VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u ; four units, 20 uA
xstring_cascode1 VCASCODE S0 VSSA rppd w=2u l=76.6u b=0 ; buffer cascode bias, 0.4 V above VREF
xstring_cascode2 S0 VSTRING VSSA rppd w=2u l=76.6u b=0
xstring1 VSTRING S1 VSSA rppd w=2u l=76.6u b=0 ; 10 kohm units, same width as R_DC
xstring2 S1 S2 VSSA rppd w=2u l=76.6u b=0
xstring3 S2 S3 VSSA rppd w=2u l=76.6u b=0
xstring4 S3 S4 VSSA rppd w=2u l=76.6u b=0
xstring5 S4 S5 VSSA rppd w=2u l=76.6u b=0
xstring6 S5 S6 VSSA rppd w=2u l=76.6u b=0
xstring7 S6 S7 VSSA rppd w=2u l=76.6u b=0
xstring8 S7 VSSA VSSA rppd w=2u l=76.6u b=0

* REFERENCE FILTER
xfilter1 VSTRING F1 VSSA rppd w=0.5u l=2692u b=0 ; 11.2 Mohm in all, still 10 Mohm at bcs
xfilter2 F1 F2 VSSA rppd w=0.5u l=2692u b=0
xfilter3 F2 F3 VSSA rppd w=0.5u l=2692u b=0
xfilter4 F3 F4 VSSA rppd w=0.5u l=2692u b=0
xfilter5 F4 F5 VSSA rppd w=0.5u l=2692u b=0
xfilter6 F5 F6 VSSA rppd w=0.5u l=2692u b=0
xfilter7 F6 F7 VSSA rppd w=0.5u l=2692u b=0
xfilter8 F7 VREF VSSA rppd w=0.5u l=2692u b=0
xfilter_cap1 VREF VSSA cap_cmim w=64.5u l=64.5u ; 4 x 6.24 pF
xfilter_cap2 VREF VSSA cap_cmim w=64.5u l=64.5u
xfilter_cap3 VREF VSSA cap_cmim w=64.5u l=64.5u
xfilter_cap4 VREF VSSA cap_cmim w=64.5u l=64.5u

* FILTER BYPASS
xbypass_n VSTRING FSR_H VREF VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbypass_p VSTRING FSRB_H VREF VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdummy_n VREF FSRB_H VREF VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half size, cancels the release charge
xdummy_p VREF FSR_H VREF VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* REFERENCE BUFFER
xbuffer VREF VREFB VREFB_D VCASCODE NBIAS PD_H PDB_H VDDA VSSA bias_buffer

* SUPPLY DETECTORS
xdddet_src DDLOW PBIAS VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdddet_sense DDLOW VDDD VSSA VSSA sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdadet_stack1 STACK STACK VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdadet_stack2 ASENSE ASENSE STACK STACK sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdadet_sink ASENSE NBIAS VSSA VSSA sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdadet_src DALOW PBIAS VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdadet_sense DALOW ASENSE VSSA VSSA sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* POWER-ON TIMER
* PD_H clears the timer as well, so every PD release runs the full reset delay before PDX_H falls.
xtimer_src TIMER PBIAS VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtimer_cap TIMER VSSA cap_cmim w=25.8u l=25.8u ; 1 pF, 2 us to the inverter threshold
xtimer_pd TIMER PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtimer_dd TIMER DDLOW VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtimer_da TIMER DALOW VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtimer_hold TIMER POR_H VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; latches the release

* RESET LOGIC
xpor_p POR_H TIMER VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpor_n POR_H TIMER VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xready_p READY_H POR_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xready_n READY_H POR_H VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnor_p1 NOR_MID PD_H VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnor_p2 PDXB_H POR_H NOR_MID VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnor_n1 PDXB_H PD_H VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnor_n2 PDXB_H POR_H VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpdx_p PDX_H PDXB_H VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpdx_n PDX_H PDXB_H VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* RESET DOWN-SHIFTER
* Two inversions on VDDD from READY_H, so PORB_D stays low while VDDA is absent.
xdown1_p PORN_D READY_H VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdown1_n PORN_D READY_H VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdown2_p PORB_D PORN_D VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdown2_n PORB_D PORN_D VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* WIRE LOADS
* Analog routes only. Loads of a few fF on the timer and reset logic stopped the start-up transient
* on a too small timestep, so those nodes carry none.
cwire_pbias PBIAS VSSA 20f
cwire_nbias NBIAS VSSA 20f
cwire_ncascode NCASCODE VSSA 20f
cwire_vcascode VCASCODE VSSA 10f
cwire_vstring VSTRING VSSA 10f
cwire_tia_mid TIA_MID VSSA 2f
cwire_dcl_mid DCL_MID VSSA 2f
cwire_post_mid POST_MID VSSA 2f

.ends bias
