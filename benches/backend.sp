postamp and I/Q demodulators at the TIA quiescent output, offset and I/Q gain match

.param period = {1 / 150k}
.param t_clock = 1u

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vdda_post VDDA_POST 0 {vdd}

* REFERENCE CURRENT
* A kit NMOS mirror sinks IREF, as in the harness.
iref_ref vdda_bench iref_diode dc 10u
vdda_bench vdda_bench 0 {vdd}
xiref_diode iref_diode iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out iref_pin iref_diode 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* CLOCKS, PD AND FS_REF AT VDDD THROUGH 200 OHM
vclki clki_src 0 pulse(0 {vddd} {t_clock} 2n 2n {period / 2 - 2n} {period})
vclkq clkq_src 0 pulse(0 {vddd} {t_clock + period / 4} 2n 2n {period / 2 - 2n} {period})
vpd pd_src 0 0
vfs fs_src 0 0
rclki clki_src clki 200
rclkq clkq_src clkq 200
rpd pd_src pd 200
rfs fs_src fs_ref 200

* LEVEL SHIFTERS
xls_pd pd pd_h pdb_h VDDD VDDA 0 level_shifter
xls_clki clki clki_h clkib_h VDDD VDDA 0 level_shifter
xls_clkq clkq clkq_h clkqb_h VDDD VDDA 0 level_shifter
xls_fsref fs_ref fsr_h fsrb_h VDDD VDDA 0 level_shifter

* BIAS CELL
* The TIA and DC-loop bias outputs end in PMOS diodes like the inputs that they feed in the macro.
xbias iref_pin pd_h pdb_h fsr_h fsrb_h vref vrefb vrefb ib_tia ib_dcl ib_post pdx_h pdxb_h porb_d VDDD VDDA 0 bias
xload_tia ib_tia ib_tia VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xload_dcl ib_dcl ib_dcl VDDA VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* TIA OUTPUT
* A copy of VREF drives VTIA through 1 kohm, a stand-in for the TIA's output resistance, and the test
* signal rides on it.
* The copy is clamped to a range that holds VREF at every corner. Unclamped, it hands Newton's
* method a wild VTIA in the first iterations and the operating point fails.
* A signal in phase with CLKI is 2.4 mV peak (10 nA through 240 kohm) with VTIA falling while CLKI is
* high. Both signals start from zero, the Q one a quarter period later.
vsig_i sig_i 0 dc 0 sin(0 0 150k {t_clock + 1n} 0 0)
vsig_q sig_q 0 dc 0 sin(0 0 150k {t_clock + period / 4 + 1n} 0 0)
btia tia_src 0 v = min(max(v(vref), 1.3), 1.9) + v(sig_i) + v(sig_q)
rtia tia_src vtia 1k

* BACKEND
* The post-amplifier takes PD from the level shifter, not the bias cell's PDX_H. Both are low once the
* supplies are up, but with the power-on reset in the path the operating point fails at tt and ss_cold.
* Its own supply source gives its current.
xpost vtia vtia post_p post_n vrefb ib_post fsr_h fsrb_h pd_h pdb_h VDDA_POST 0 postamp
xdemi post_p post_n outip outin clki_h clkib_h VDDA 0 demod
xdemq post_p post_n outqp outqn clkq_h clkqb_h VDDA 0 demod
cout_ip outip 0 10p
cout_in outin 0 10p
cout_qp outqp 0 10p
cout_qn outqn 0 10p

* FILTER START
* From the operating point each filter holds the whole post-amplifier output, because the clocks are
* static there. A bench conductance holds each differential output at zero for the first cycles and
* fades out a quarter period after a clock edge, where the steady-state ripple crosses its mean, so the
* filters start near their final value. An ideal switch there stops the run on a time-step failure.
vhold_i hold_i 0 pwl(0 1 {t_clock + 2 * period + period / 4} 1 {t_clock + 2 * period + period / 4 + 100n} 0)
vhold_q hold_q 0 pwl(0 1 {t_clock + 2 * period + period / 2} 1 {t_clock + 2 * period + period / 2 + 100n} 0)
bhold_i outip outin i = 1m * v(hold_i) * (v(outip) - v(outin))
bhold_q outqp outqn i = 1m * v(hold_q) * (v(outqp) - v(outqn))

* Newton's method fails on some mismatch samples, where nodes of the powered-down paths hang on
* off transistors. A 1 Tohm shunt on every node mends it.
.option rshunt=1e12

* Every shifter's input is low at the start, so each latch is given that state as a node set. Without
* it Newton's method stopped on the PD shifter's latch in one mismatch sample at tt.
.nodeset v(xls_pd.lata)={vdd} v(xls_pd.latb)=0 v(xls_clki.lata)={vdd} v(xls_clki.latb)=0
.nodeset v(xls_clkq.lata)={vdd} v(xls_clkq.latb)=0 v(xls_fsref.lata)={vdd} v(xls_fsref.latb)=0

.control
set num_threads=1

* A failed operating point must stop the run. ngspice would otherwise fall back to a transient one and
* leave the level-shifter latches half way, so that fallback is given no time at all.
optran 1 1 1 1e-30 1e-30 0

* WINDOWS
* Each figure is the mean over one clock period. The Q windows, like the Q signal and the Q hold,
* lie a quarter period after the I ones, so both channels are read at the same point of their settling.
let tper = 1 / 150k
let tq = tper / 4
let n_offset = 16
let n_gain = 12
let off_to = 1u + n_offset * tper
let off_from = off_to - tper
let off_prev = off_from - tper
let gain_to = 1u + n_gain * tper
let gain_from = gain_to - tper
let gain_prev = gain_from - tper
let gain_first = gain_prev - tper
let gain_q_to = gain_to + tq
let gain_q_from = gain_from + tq
let gain_q_prev = gain_prev + tq
let gain_q_first = gain_first + tq
let off_q_to = off_to + tq
let off_q_from = off_from + tq
let td_i = 1u + 1n
let td_q = 1u + tq + 1n

* OPERATING POINT
* A failed or stray operating point leaves nan or a latch half way, and ends the run here.
set op_good = 0
op
let good = (abs(v(clki_h) - v(clkib_h)) gt 0.9 * v(vdda)) * (abs(v(clkq_h) - v(clkqb_h)) gt 0.9 * v(vdda))
let good = good * (v(fsrb_h) - v(fsr_h) gt 0.9 * v(vdda)) * (v(pdb_h) - v(pd_h) gt 0.9 * v(vdda))
let good = good * (v(pdxb_h) - v(pdx_h) gt 0.9 * v(vdda))
let good = good * (abs((v(post_p) + v(post_n)) / 2 - v(vrefb)) lt 0.05) * (abs(v(tia_src) - v(vref)) lt 1m)
if good = 1
  set op_good = 1
end
if $op_good = 0
  echo "Error: the operating point failed or is out of range"
  quit 1
end
let buf_offset_mv = 1000 * (v(xpost.ref) - v(xpost.lp))
set buf_value = $&buf_offset_mv

* NO SIGNAL
tran 20n $&off_q_to 0 20n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vpost = v(post_p) - v(post_n)
meas tran vi0 avg vi from = $&off_from to = $&off_to
meas tran vi0_prev avg vi from = $&off_prev to = $&off_from
meas tran vq0 avg vq from = $&off_q_from to = $&off_q_to
meas tran vi0_gain avg vi from = $&gain_from to = $&gain_to
meas tran vi0_gain_prev avg vi from = $&gain_prev to = $&gain_from
meas tran vq0_gain avg vq from = $&gain_q_from to = $&gain_q_to
meas tran vq0_gain_prev avg vq from = $&gain_q_prev to = $&gain_q_from
meas tran vi0_gain_first avg vi from = $&gain_first to = $&gain_prev
meas tran vq0_gain_first avg vq from = $&gain_q_first to = $&gain_q_prev
meas tran vpost0 avg vpost from = $&off_from to = $&off_to
meas tran idda avg i(vdda_post) from = $&off_from to = $&off_to
set vi0_value = $&vi0
set vi0_prev_value = $&vi0_prev
set vq0_value = $&vq0
set vi0_gain_value = $&vi0_gain
set vi0_gain_prev_value = $&vi0_gain_prev
set vq0_gain_value = $&vq0_gain
set vq0_gain_prev_value = $&vq0_gain_prev
set vi0_gain_first_value = $&vi0_gain_first
set vq0_gain_first_value = $&vq0_gain_first
set vpost0_value = $&vpost0
set idda_value = $&idda

* IN PHASE
alter @vsig_i[sin] = [ 0 -2.4m 150k $&td_i 0 0 ]
tran 20n $&gain_q_to 0 20n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
meas tran vi1 avg vi from = $&gain_from to = $&gain_to
meas tran vi1_prev avg vi from = $&gain_prev to = $&gain_from
meas tran vi1_first avg vi from = $&gain_first to = $&gain_prev
meas tran vq1 avg vq from = $&gain_q_from to = $&gain_q_to
set vi1_value = $&vi1
set vi1_prev_value = $&vi1_prev
set vi1_first_value = $&vi1_first
set vq1_value = $&vq1

* QUADRATURE
alter @vsig_i[sin] = [ 0 0 150k $&td_i 0 0 ]
alter @vsig_q[sin] = [ 0 -2.4m 150k $&td_q 0 0 ]
tran 20n $&gain_q_to 0 20n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
meas tran vi2 avg vi from = $&gain_from to = $&gain_to
meas tran vq2 avg vq from = $&gain_q_from to = $&gain_q_to
meas tran vq2_prev avg vq from = $&gain_q_prev to = $&gain_q_from
meas tran vq2_first avg vq from = $&gain_q_first to = $&gain_q_prev
set vi2_value = $&vi2
set vq2_value = $&vq2
set vq2_prev_value = $&vq2_prev
set vq2_first_value = $&vq2_first

* FIGURES
* Measured values live in their own transient plots, so they are carried over as variables.
let vi0 = $vi0_value
let vi0_prev = $vi0_prev_value
let vq0 = $vq0_value
let vq1 = $vq1_value
let vi2 = $vi2_value
let vpost0 = $vpost0_value
let idda = $idda_value

* GAINS
* The signal response still rises with the output filter after the short runs, one exponential per
* channel. Three successive I period means give its final value (Aitken's extrapolation), which sets
* the gain. The I/Q ratio is taken from the last means alone, because both channels are read at the same
* point of the same rise and the extrapolation would only add its own noise.
let di1 = $vi1_first_value - $vi0_gain_first_value
let di2 = $vi1_prev_value - $vi0_gain_prev_value
let di3 = $vi1_value - $vi0_gain_value
let dq1 = $vq2_first_value - $vq0_gain_first_value
let dq2 = $vq2_prev_value - $vq0_gain_prev_value
let dq3 = $vq2_value - $vq0_gain_value
let gain_i = (di3 - (di3 - di2) ^ 2 / (di3 - 2 * di2 + di1)) / 2.4e-3
let gain_i_raw = di3 / 2.4e-3
let gain_q_raw = dq3 / 2.4e-3
let gain_q = gain_i * gain_q_raw / gain_i_raw
let zt_equiv_mohm = gain_i * 240k / 1e6
let offset_na = 1e9 * vi0 / (gain_i * 240k)
let offset_step_na = 1e9 * (vi0 - vi0_prev) / (gain_i * 240k)
let iq_mismatch_pct = 100 * (gain_q_raw / gain_i_raw - 1)
let crosstalk_pct = 100 * (vq1 - $vq0_gain_value) / di3
let postamp_dc_mv = 1000 * vpost0
let postamp_ua = -1e6 * idda
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "zt_equiv_mohm = $&zt_equiv_mohm"
echo "offset_na = $&offset_na"
echo "iq_mismatch_pct = $&iq_mismatch_pct"
echo "crosstalk_pct = $&crosstalk_pct"
echo "postamp_dc_mv = $&postamp_dc_mv"
echo "buf_offset_mv = $buf_value"
echo "postamp_ua = $&postamp_ua"
echo "offset_step_na = $&offset_step_na"
echo "gain_i_raw = $&gain_i_raw"
echo "gain_q_raw = $&gain_q_raw"
.endc
.end
