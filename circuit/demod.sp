.subckt demod INP INN OUTP OUTN CLK_H CLKB_H VDDA VSSA

* COMMUTATOR
xs1 INP MIXP CLK_H CLKB_H VDDA VSSA demod_switch
xs2 INN MIXN CLK_H CLKB_H VDDA VSSA demod_switch
xs3 INP MIXN CLKB_H CLK_H VDDA VSSA demod_switch
xs4 INN MIXP CLKB_H CLK_H VDDA VSSA demod_switch

* FILTER
xrp MIXP OUTP VSSA rppd w=0.5u l=2954u b=0 ; 1.5 Mohm
xrn MIXN OUTN VSSA rppd w=0.5u l=2954u b=0
xcp OUTP VSSA cap_cmim w=73.5u l=73.5u ; 8.1 pF, 27.7 us with the 10 pF load
xcn OUTN VSSA cap_cmim w=73.5u l=73.5u

* WIRE LOADS
cwire_mixp MIXP VSSA 50f
cwire_mixn MIXN VSSA 50f
cwire_outp OUTP VSSA 200f
cwire_outn OUTN VSSA 200f
.ends demod

* TRANSMISSION GATE
.subckt demod_switch A B ON ONB VDDA VSSA
xn A ON B VSSA sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1.6 kohm at ss_cold together with the PMOS
xp A ONB B VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends demod_switch
