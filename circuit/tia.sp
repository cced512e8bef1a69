.subckt tia_ota INP INN OUT IB PD_H PDB_H VDDA VSSA

* BIAS
xmref IB IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 5 uA from the bias cell, unit of every PMOS source
xmbiasp nbias IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmbiasn nbias nbias VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmcasp pcas IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmcasn pcas pcas VSSA VSSA sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 1.5 V at 5 uA
* The cascode gates sit on a diode to VSSA, not to VDDA, so the folded nodes stay still when VDDA
* moves. With the diode to VDDA, ripple on the folded nodes reached VREF and IIN through the input
* pair's drain capacitance.

* INPUT PAIR
xmtail tail nbias VSSA VSSA sg13_hv_nmos w=250u l=2u ng=10 as=53p ad=47.5p ps=54.24u pd=3.8u ; 250 uA
xminn fold1 INN tail VSSA sg13_hv_nmos w=320u l=0.5u ng=16 as=65.2p ad=60.8p ps=46.52u pd=6.08u ; gm 2.7 mS in weak inversion, large area for 1/f
xminp fold2 INP tail VSSA sg13_hv_nmos w=320u l=0.5u ng=16 as=65.2p ad=60.8p ps=46.52u pd=6.08u

* FOLDED BRANCH
xmsrc1 fold1 IB VDDA VDDA sg13_hv_pmos w=145u l=2u ng=8 as=31.5375p ad=27.55p ps=39.73u pd=3.04u ; 145 uA, long L keeps its gm and noise low
xmsrc2 fold2 IB VDDA VDDA sg13_hv_pmos w=145u l=2u ng=8 as=31.5375p ad=27.55p ps=39.73u pd=3.04u
xmcas1 mirror pcas fold1 fold1 sg13_hv_pmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u ; own well at the source, so VDDA reaches the folded node through no body effect
xmcas2 first pcas fold2 fold2 sg13_hv_pmos w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u
xmmir1 mirror mirror VSSA VSSA sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA
xmmir2 first mirror VSSA VSSA sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u

* OUTPUT STAGE
xmout OUT first VSSA VSSA sg13_hv_nmos w=60u l=1u ng=6 as=13.6p ad=11.4p ps=22.72u pd=2.28u ; six mirror units, 120 uA, so the first stage sits balanced
xmload OUT IB VDDA VDDA sg13_hv_pmos w=120u l=2u ng=8 as=26.1p ad=22.8p ps=33.48u pd=3.04u
xcc OUT comp cap_cmim w=40.8u l=40.8u ; 2.5 pF
xrz comp first VSSA rppd w=2u l=15.5u b=0 ; 2 kohm, moves the Miller zero into the left half plane

* POWER-DOWN
xmoffref IB PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffcas pcas PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffbias nbias PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmofffirst first PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends

.subckt tia IIN OUT_D OUT VREF IB_TIA PD_H PDB_H VDDA VSSA
xota VREF IIN OUT_D IB_TIA PD_H PDB_H VDDA VSSA tia_ota
xrf IIN OUT VSSA rppd w=1u l=934u b=0 ; 240 kohm
xcf IIN OUT cap_cmim w=10u l=10u ; 0.15 pF, pole at 4.4 MHz, so the closed loop keeps 1.5 MHz at 85 C with wcs passives
.ends
