.subckt reducer_amp VREF HOLD GATE BIAS VDDA VSSA
xmtail tail BIAS VDDA VDDA sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 1 uA
xmina load VREF tail tail sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u ; own well at the tail, so VREF has no gate-to-well capacitance to VDDA
xminb GATE HOLD tail tail sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
xmloada load load VSSA VSSA sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmloadb GATE load VSSA VSSA sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcgate GATE VSSA cap_cmim w=26u l=26u ; 1 pF, dominant pole of the holding loop
.ends

.subckt reducer_core IN OUT VREF HOLD GATE BIAS PD_H PDB_H VDDA VSSA ratio=10 fingers=10
+ wunit=2u lunit=10u wmirror=2u lmirror=10u wbias=4u lbias=4u

* BIAS
xmref BIAS BIAS VDDA VDDA sg13_hv_pmos w={wbias} l={lbias} as={0.3u*wbias} ad={0.3u*wbias} ps={2*wbias+0.6u} pd={2*wbias+0.6u} ; more than the largest input current
xmbias HOLD BIAS VDDA VDDA sg13_hv_pmos w={wbias} l={lbias} as={0.3u*wbias} ad={0.3u*wbias} ps={2*wbias+0.6u} pd={2*wbias+0.6u}
xmbiasrep holdrep BIAS VDDA VDDA sg13_hv_pmos w={wbias} l={lbias} as={0.3u*wbias} ad={0.3u*wbias} ps={2*wbias+0.6u} pd={2*wbias+0.6u}

* INPUT
xrin IN HOLD VSSA rppd w=0.5u l=1970u b=0 ; 1 Mohm
xmfollow sum GATE HOLD HOLD sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u ; own well at the source, its gate would sit too low with body effect

* DIVIDER
xmdiode sum sum VSSA VSSA sg13_hv_nmos w={wunit*ratio} l={lunit} ng={fingers} as={0.19u*wunit*ratio+0.22u*wunit*ratio/fingers} ad={0.19u*wunit*ratio} ps={0.76u*fingers+2*wunit*ratio/fingers+1.2u} pd={0.76u*fingers} ; ratio units carry bias plus input current
xmdivide divide sum VSSA VSSA sg13_hv_nmos w={wunit} l={lunit} as={0.3u*wunit} ad={0.3u*wunit} ps={2*wunit+0.6u} pd={2*wunit+0.6u}
xmcascdivide copy VREF divide VSSA sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; cascodes at VREF give both unit devices the same Vds
xmcopy copy copy VDDA VDDA sg13_hv_pmos w={wmirror} l={lmirror} as={0.3u*wmirror} ad={0.3u*wmirror} ps={2*wmirror+0.6u} pd={2*wmirror+0.6u}
xmout OUT copy VDDA VDDA sg13_hv_pmos w={wmirror} l={lmirror} as={0.3u*wmirror} ad={0.3u*wmirror} ps={2*wmirror+0.6u} pd={2*wmirror+0.6u} ; 1:1 so the output keeps the sign of a resistor

* BIAS CANCELLATION
xmreplica replica replica VSSA VSSA sg13_hv_nmos w={wunit*ratio} l={lunit} ng={fingers} as={0.19u*wunit*ratio+0.22u*wunit*ratio/fingers} ad={0.19u*wunit*ratio} ps={0.76u*fingers+2*wunit*ratio/fingers+1.2u} pd={0.76u*fingers}
xmfollowrep replica GATE holdrep holdrep sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u ; copies the follower so both bias sources see the same Vds
xmcancel cancel replica VSSA VSSA sg13_hv_nmos w={wunit} l={lunit} as={0.3u*wunit} ad={0.3u*wunit} ps={2*wunit+0.6u} pd={2*wunit+0.6u}
xmcasccancel OUT VREF cancel VSSA sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* POWER-DOWN
xmoffref BIAS PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffcopy copy PDB_H VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffrep replica PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffsum sum PD_H VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The follower gate is tied to its source, not to VDDA, because a high gate would turn on
* the amplifier input device backwards and draw 40 uA in power-down.
xmoffgaten GATE PD_H HOLD VSSA sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffgatep GATE PDB_H HOLD VDDA sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends

.subckt reducer IN OUT VREF IB GATE GATE_D PD_H PDB_H VDDA VSSA ratio=10 fingers=10
+ wunit=2u lunit=10u wmirror=2u lmirror=10u wbias=4u lbias=4u
xamp VREF hold GATE_D IB VDDA VSSA reducer_amp
xcore IN OUT VREF hold GATE IB PD_H PDB_H VDDA VSSA reducer_core ratio={ratio} fingers={fingers}
+ wunit={wunit} lunit={lunit} wmirror={wmirror} lmirror={lmirror} wbias={wbias} lbias={lbias}
.ends
