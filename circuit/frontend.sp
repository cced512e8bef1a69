.include tia.sp
.include integrator.sp
.include reducer.sp

.subckt fs_switch A B ON ONB VDDA VSSA wn=2u wp=4u
xn A ON B VSSA sg13_hv_nmos w={wn} l=0.45u as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
xp A ONB B VDDA sg13_hv_pmos w={wp} l=0.45u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
.ends

.subckt fs_dummy A ON ONB VDDA VSSA wn=1u wp=2u
xn A ONB A VSSA sg13_hv_nmos w={wn} l=0.45u as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
xp A ON A VDDA sg13_hv_pmos w={wp} l=0.45u as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
.ends

* PARK TRANSCONDUCTOR
* Each source has its own 0.5 uA sink and the degeneration resistor joins the two sources, so no
* bias flows in it. The output current is 2 (INP - INN) / (2/gm + R), about 0.5 uS, and reaches 1 uA
* into int2's summing node at full steering. The resistor is rhigh, because the capacitance of an
* rppd of the same value bypasses the degeneration above about 200 kHz and lifts the park loop's
* gain where the TIA's phase falls.
.subckt park_amp INP INN OUT NBIAS ON ONB VDDA VSSA
xmina lefta INP srca VSSA sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; NMOS pair, inputs at VREF
xminb leftb INN srcb VSSA sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrdeg srca srcb VSSA rhigh w=0.5u l=1353u b=0 ; 4 Mohm, wide linear range and low gm for the park loop inside the TIA
xmtaila srca NBIAS VSSA VSSA sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.5 uA
xmtailb srcb NBIAS VSSA VSSA sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdioa lefta lefta VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmira OUT lefta VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdiob leftb leftb VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmirb down leftb VDDA VDDA sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdown down down VSSA VSSA sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsink OUT down VSSA VSSA sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoffa lefta ON VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; mirrors held off while idle, so no node floats
xmoffb leftb ON VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffdown down ONB VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends

* Each loop is opened at a driver pin and a load pin (VTIA_D and VTIA, RED1_IN, INT1_D and INT1,
* INT2_D and INT2, PARK_D and PARK, GATE1_D and GATE1, GATE2_D and GATE2) that the parent joins.
.subckt frontend IIN VTIA VTIA_D RED1_IN INT1 INT1_D INT2 INT2_D PARK PARK_D GATE1 GATE1_D GATE2 GATE2_D
+ VREF VREFB IB_TIA IB_DCL FSL_H FSLB_H FSR_H FSRB_H PD_H PDB_H VDDA VSSA

* TIA AND R_DC
xtia IIN VTIA_D VTIA VREF IB_TIA PD_H PDB_H VDDA VSSA tia
xrdc IIN INT2 VSSA rppd w=2u l=76.6u b=0 ; one unit of the VREF string, so int2 sits at a fixed fraction of VREF

* BIAS
xmref IB_DCL IB_DCL VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmbiasp nbias IB_DCL VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmbiasn nbias nbias VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsink2 ib_int2 nbias VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 5 uA
xmsink1 ib_int1 nbias VSSA VSSA sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.5 uA
xmsinkred1 ib_red1 nbias VSSA VSSA sg13_hv_nmos w=1.2u l=4u as=0.36p ad=0.36p ps=3u pd=3u ; 0.6 uA, the bias that reducer 1 cancels sets its offset
xmsinkred2 ib_red2 nbias VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoffref IB_DCL PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffbias nbias PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* FIRST INTEGRATOR
xred1 RED1_IN SUM1 VREF ib_red1 GATE1 GATE1_D PD_H PDB_H VDDA VSSA reducer ratio=10
+ wunit=4u lunit=20u wmirror=6u lmirror=24u wbias=4u lbias=16u ; 60 nA a unit, areas for about 2 nA sigma
xint1 VREF SUM1 INT1_D ib_int1 PD_H PDB_H VDDA VSSA integrator lzero=77.12u ; 10 kohm zero resistor for 1/gm of 8.5 kohm
xc1fast SUM1 INT1 cap_cmim w=28.28u l=28.28u ; 1.2 pF, C1 / 25
xc1park0 PARK1 TRACK1 cap_cmim w=69.28u l=69.28u ; 7.2 pF
xc1park1 PARK1 TRACK1 cap_cmim w=69.28u l=69.28u
xc1park2 PARK1 TRACK1 cap_cmim w=69.28u l=69.28u
xc1park3 PARK1 TRACK1 cap_cmim w=69.28u l=69.28u

* SECOND INTEGRATOR
xred2 INT1 SUM2 VREF ib_red2 GATE2 GATE2_D PD_H PDB_H VDDA VSSA reducer ratio=100 fingers=20 ; 10 um fingers
xint2 VREF SUM2 INT2_D ib_int2 PD_H PDB_H VDDA VSSA integrator
xc2fast SUM2 INT2 cap_cmim w=51.64u l=51.64u ; 4 pF, C2 / 25
xc2park0 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u ; 8 pF
xc2park1 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park2 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park3 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park4 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park5 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park6 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park7 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park8 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park9 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park10 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xc2park11 PARK2 TRACK2 cap_cmim w=73.03u l=73.03u
xczfast SUM2 INT1 cap_cmim w=12.65u l=12.65u ; 0.24 pF, C_Z / 25
xczpark PARKZ TRACK1 cap_cmim w=61.97u l=61.97u ; 5.76 pF

* FAST-SETTLE SWITCHES
* The parked plates on the output side follow each output through a resistor, so the
* integrator does not see the parked capacitors as a load during fast-settle.
xtrack1 INT1 TRACK1 VSSA rppd w=1u l=194u b=0 ; 50 kohm
xtrack2 INT2 TRACK2 VSSA rppd w=1u l=77.6u b=0 ; 20 kohm
xsw1out INT1 TRACK1 FSLB_H FSL_H VDDA VSSA fs_switch wn=2u wp=4u
xsw2out INT2 TRACK2 FSLB_H FSL_H VDDA VSSA fs_switch wn=20u wp=40u ; in series with C2, its noise reaches INT2
xsw1sum PARK1 SUM1 FSLB_H FSL_H VDDA VSSA fs_switch wn=2u wp=4u
xsw2sum PARK2 SUM2 FSLB_H FSL_H VDDA VSSA fs_switch wn=20u wp=40u
xswzsum PARKZ SUM2 FSLB_H FSL_H VDDA VSSA fs_switch wn=2u wp=4u
xsw1ref PARK1 VREFB FSL_H FSLB_H VDDA VSSA fs_switch wn=2u wp=4u
xsw2ref PARK2 VREFB FSL_H FSLB_H VDDA VSSA fs_switch wn=4u wp=8u
xswzref PARKZ VREFB FSL_H FSLB_H VDDA VSSA fs_switch wn=2u wp=4u
xdum1sum SUM1 FSLB_H FSL_H VDDA VSSA fs_dummy wn=1u wp=2u
xdum2sum SUM2 FSLB_H FSL_H VDDA VSSA fs_dummy wn=10u wp=20u
xdumzsum SUM2 FSLB_H FSL_H VDDA VSSA fs_dummy wn=1u wp=2u

* PARK
xreset SUM1 INT1 FSR_H FSRB_H VDDA VSSA fs_switch wn=2u wp=4u
xdumreset SUM1 FSR_H FSRB_H VDDA VSSA fs_dummy wn=1u wp=2u
xpark VREF VTIA PARK_D parkn FSR_H FSRB_H VDDA VSSA park_amp
xmenpark parkn FSR_H nbias VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffpark parkn FSRB_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xswpark PARK SUM2 FSR_H FSRB_H VDDA VSSA fs_switch wn=2u wp=4u
xswparkoff PARK_D VREFB FSRB_H FSR_H VDDA VSSA fs_switch wn=1u wp=2u ; holds the idle output at VREFB, so it neither floats nor steps SUM2 when park starts
xdumpark SUM2 FSR_H FSRB_H VDDA VSSA fs_dummy wn=1u wp=2u
.ends
