.subckt postamp INP INN OUTP OUTN VREFB IB_POST PD_H PDB_H VDDA VSSA
xfbp INP SUMP OUTP VSSA postamp_feedback
xfbn INN SUMN OUTN VSSA postamp_feedback
xota SUMP SUMN OUTP OUTN VREFB CMCTL CMCTL IB_POST PD_H PDB_H VDDA VSSA postamp_ota

* WIRE LOADS
cwire_sump SUMP VSSA 50f
cwire_sumn SUMN VSSA 50f
cwire_outp OUTP VSSA 100f
cwire_outn OUTN VSSA 100f
.ends postamp

* FEEDBACK NETWORK, ONE SIDE
.subckt postamp_feedback IN SUM OUT VSSA
xrin IN SUM VSSA rppd w=0.5u l=325u b=0 ; 165 kohm, still 150 kohm at bcs
xrf SUM OUT VSSA rppd w=0.5u l=6500u b=0 ; 20 x Rin
xcf SUM OUT cap_cmim w=3.2u l=3.2u ; 15 fF, cancels the input pair pole at the summing node
.ends postamp_feedback

* TWO-STAGE OTA WITH CMFB
* CMOUT and CMCTL are joined by the parent. They are separate pins so that the CMFB loop can be opened.
.subckt postamp_ota GP GN OUTP OUTN VREFB CMOUT CMCTL IB_POST PD_H PDB_H VDDA VSSA

* BIAS
xmpb IB_POST IB_POST VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 5 uA unit, long for matching
xmpn NBIAS IB_POST VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmnb NBIAS NBIAS VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* FIRST STAGE
xm0 TAIL NBIAS VSSA VSSA sg13_hv_nmos w=32u l=2u ng=8 as=6.96p ad=6.08p ps=43.48u pd=35.04u ; 40 uA
xm1a D1A GP TAIL VSSA sg13_hv_nmos w=80u l=1u ng=8 as=17.4p ad=15.2p ps=103.5u pd=83.04u ; near weak inversion, area for offset
xm1b D1B GN TAIL VSSA sg13_hv_nmos w=80u l=1u ng=8 as=17.4p ad=15.2p ps=103.5u pd=83.04u
xm3a D1A IB_POST VDDA VDDA sg13_hv_pmos w=24u l=4u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; fixed 15 uA of the 20 uA load
xm3b D1B IB_POST VDDA VDDA sg13_hv_pmos w=24u l=4u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm4a D1A CMCTL VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; CMFB share 5 uA, keeps CM loop gain low
xm4b D1B CMCTL VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* SECOND STAGE
xm5a OUTN D1A VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4 as=9.8p ad=7.6p ps=61.96u pd=41.52u
xm5b OUTP D1B VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4 as=9.8p ad=7.6p ps=61.96u pd=41.52u
xm6a OUTN NBIAS VSSA VSSA sg13_hv_nmos w=40u l=2u ng=10 as=8.48p ad=7.6p ps=52.24u pd=43.8u ; 50 uA
xm6b OUTP NBIAS VSSA VSSA sg13_hv_nmos w=40u l=2u ng=10 as=8.48p ad=7.6p ps=52.24u pd=43.8u

* MILLER COMPENSATION
xrza D1A CZA VSSA rppd w=1u l=9u b=0 ; 2.4 kohm, puts the zero in the left half plane
xrzb D1B CZB VSSA rppd w=1u l=9u b=0
xcca CZA OUTN cap_cmim w=26u l=26u ; 1.0 pF
xccb CZB OUTP cap_cmim w=26u l=26u

* COMMON-MODE FEEDBACK
xrcma OUTP VCM VSSA rppd w=0.5u l=1969u b=0 ; 1 Mohm
xrcmb OUTN VCM VSSA rppd w=0.5u l=1969u b=0
xccma OUTP VCM cap_cmim w=11.5u l=11.5u ; 200 fF, cancels the sense pole
xccmb OUTN VCM cap_cmim w=11.5u l=11.5u
xmc0 CTAIL NBIAS VSSA VSSA sg13_hv_nmos w=8u l=2u ng=2 as=2.4p ad=1.52p ps=17.2u pd=8.76u ; 10 uA
xmc1 CMOUT VCM CTAIL VSSA sg13_hv_nmos w=8u l=1u ng=2 as=2.4p ad=1.52p ps=17.2u pd=8.76u
xmc2 CMREF VREFB CTAIL VSSA sg13_hv_nmos w=8u l=1u ng=2 as=2.4p ad=1.52p ps=17.2u pd=8.76u
xmc3 CMOUT CMOUT VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmc4 CMREF CMREF VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* POWER-DOWN
xpd1 IB_POST PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpd2 NBIAS PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpd3 CMOUT PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpd4 D1A PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the second stage off
xpd5 D1B PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends postamp_ota
