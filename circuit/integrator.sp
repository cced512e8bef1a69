.subckt integrator INP INN OUT IB PD_H PDB_H VDDA VSSA lzero=15.5u

* BIAS
xmref IB IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; reference unit, 5 uA in int2
xmbiasp nbias IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmbiasn nbias nbias VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmcasp pcas IB VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmcasn pcas pcas VSSA VSSA sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 1.5 V at 5 uA
* The cascode gates sit on a diode to VSSA, not to VDDA, so the folded nodes stay still when VDDA
* moves. With the diode to VDDA, ripple on the folded nodes reached VREF and IIN through the input
* pair's drain capacitance.

* INPUT PAIR
xmtail tail nbias VSSA VSSA sg13_hv_nmos w=80u l=2u ng=4 as=19.6p ad=15.2p ps=41.96u pd=1.52u ; 16 units
xminn fold1 INN tail VSSA sg13_hv_nmos w=160u l=0.5u ng=8 as=34.8p ad=30.4p ps=43.48u pd=3.04u ; gm 1 mS at 40 uA for low noise at 150 kHz
xminp fold2 INP tail VSSA sg13_hv_nmos w=160u l=0.5u ng=8 as=34.8p ad=30.4p ps=43.48u pd=3.04u

* FOLDED BRANCH
xmsrc1 fold1 IB VDDA VDDA sg13_hv_pmos w=50u l=2u ng=4 as=12.25p ad=9.5p ps=26.96u pd=1.52u
xmsrc2 fold2 IB VDDA VDDA sg13_hv_pmos w=50u l=2u ng=4 as=12.25p ad=9.5p ps=26.96u pd=1.52u
xmcas1 mirror pcas fold1 fold1 sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u ; own well at the source, so VDDA reaches the folded node through no body effect
xmcas2 first pcas fold2 fold2 sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
xmmir1 mirror mirror VSSA VSSA sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmmir2 first mirror VSSA VSSA sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* OUTPUT STAGE
xmout OUT first VSSA VSSA sg13_hv_nmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=11.36u pd=11.36u ; sinks the 100 uA detector bias on top of its own
xmload OUT IB VDDA VDDA sg13_hv_pmos w=60u l=2u ng=4 as=14.7p ad=11.4p ps=31.96u pd=1.52u
xcc0 OUT comp cap_cmim w=66.67u l=66.67u ; 20 pF in three
xcc1 OUT comp cap_cmim w=66.67u l=66.67u
xcc2 OUT comp cap_cmim w=66.67u l=66.67u
xrz comp first VSSA rppd w=2u l={lzero} b=0 ; 2 kohm, near 1/gm of the output stage, longer for int1 at its low bias

* POWER-DOWN
xmoffref IB PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffcas pcas PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffbias nbias PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmofffirst first PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
