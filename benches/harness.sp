* KETLIA TESTBENCH HARNESS
* The including deck sets t_release (PD falls), t_sleep (PD rises and the detector bias goes off)
* and i_signal (peak in-phase current). Records change duty (CLKI and CLKQ at their pins), i_bias
* (detector bias), ripple and ripple_d (peak VDDA and VDDD ripple at the clock frequency, in phase
* with CLKI).
.param period = {1/150k} t_clock = 1u
.param duty = 0.5 i_bias = 100u ripple = 0 ripple_d = 0

* In power-down the summing nodes hang on off transistors, and Newton's method fails on the
* operating point. With a 1 Tohm shunt on every node (2 pA at most) gmin stepping finds it at
* every corner. The charge tolerance stays at its default, because 1e-16 doubles the time steps
* and moves no figure.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 dc {vdd} sin({vdd} {ripple} 150k {t_clock})
vddd vddd 0 dc {vddd} sin({vddd} {ripple_d} 150k {t_clock})

* REFERENCE CURRENT
* A kit NMOS mirror sinks IREF, so the pin falls to ground when the macro opens its diode.
iref_ref vdda_bench iref_diode dc 10u
vdda_bench vdda_bench 0 {vdd}
xiref_diode iref_diode iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out iref_pin iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* DETECTOR
* The bias source sits 1.5 V above VREF at every corner. A replica bias cell, always on and fed
* from its own supply, gives this corner's VREF without running the chain twice.
xreplica iref_rep 0 vdda_rep vdda_rep 0 vref_rep vrefb_rep vrefb_rep vdda_rep vdda_rep vdda_rep
+ pdx_rep pdxb_rep porb_rep vddd_rep vdda_rep 0 bias
vdda_rep vdda_rep 0 {vdd}
* The replica's VDDD comes through 10 ohm and 1 pF. Straight from an ideal source, whose branch
* then carries only leakage, the chain at ff_hot stopped on a too small timestep at a CLKI edge.
vddd_rep vddd_rep_source 0 {vddd}
rddd_rep vddd_rep_source vddd_rep 10
cddd_rep vddd_rep 0 1p
iref_rep iref_rep 0 dc 10u
vdet_on det_on 0 pwl(0 1 {t_sleep} 1 {t_sleep + 1u} 0)
bdet det_source 0 v = v(det_on) * (v(vref_rep) + 15k * {i_bias})
rdet iin det_source 15k
cdet iin det_source 5p
isig 0 iin dc 0 sin(0 {i_signal} 150k {t_clock + 1n})

* CLOCKS AND POWER-DOWN
vclki clki_src 0 pulse(0 {vddd} {t_clock} 2n 2n {duty*period - 2n} {period})
vclkq clkq_src 0 pulse(0 {vddd} {t_clock + period/4} 2n 2n {duty*period - 2n} {period})
vpd pd_src 0 pwl(0 {vddd} {t_release - 1n} {vddd} {t_release + 1n} 0 {t_sleep - 1n} 0 {t_sleep + 1n} {vddd})
rclki clki_src clki 200
rclkq clkq_src clkq 200
rpd pd_src pd 200

* MACRO
xdut iin iref_pin clki clkq pd outip outin outqp outqn vdda vddd 0 ketlia
cout_ip outip 0 10p
cout_in outin 0 10p
cout_qp outqp 0 10p
cout_qn outqn 0 10p
