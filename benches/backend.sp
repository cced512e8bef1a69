postamp and I/Q demodulators at the TIA quiescent output, offset and I/Q gain match

.param period = {1 / 150k}

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vpd PD_H 0 0
vpdb PDB_H 0 {vdd}
ib_post IB_POST 0 dc 5u
vrefb VREFB 0 1.6

* TIA OUTPUT AND REFERENCE
* The test signal is the TIA output for 10 nA in phase with CLKI (2.4 mV through 240 kohm), so VTIA falls while CLKI is high.
* INN takes VREFB, as in the macro, through a sense source.
vtia TIA 0 dc 1.6 sin(1.6 0 150k 1n 0 0)
rtia TIA INP 100
vinn VREFB INN 0

* CLOCKS THROUGH THE LEVEL SHIFTER IMPEDANCE
vclki CKI 0 pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
vclkib CKIB 0 pulse({vdd} 0 0 2n 2n {period / 2 - 2n} {period})
vclkq CKQ 0 pulse(0 {vdd} {period / 4} 2n 2n {period / 2 - 2n} {period})
vclkqb CKQB 0 pulse({vdd} 0 {period / 4} 2n 2n {period / 2 - 2n} {period})
rclki CKI CLKI_H 200
rclkib CKIB CLKIB_H 200
rclkq CKQ CLKQ_H 200
rclkqb CKQB CLKQB_H 200

* BACKEND
xpost INP INN OUTP OUTN VREFB IB_POST PD_H PDB_H VDDA 0 postamp
xdemi OUTP OUTN OUTIP OUTIN CLKI_H CLKIB_H VDDA 0 demod
xdemq OUTP OUTN OUTQP OUTQN CLKQ_H CLKQB_H VDDA 0 demod
cloadip OUTIP 0 10p
cloadin OUTIN 0 10p
cloadqp OUTQP 0 10p
cloadqn OUTQN 0 10p

.control
set num_threads=1
let tper = 1 / 150k
let tstop = 40 * tper
let tfrom = tstop - tper

* QUIESCENT
op
let inn_na = 1e9 * i(vinn)
set inn_value = $&inn_na
tran 10n $&tstop 0 40n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
meas tran vi0 avg vi from = $&tfrom to = $&tstop
set vi0_value = $&vi0
meas tran vq0 avg vq from = $&tfrom to = $&tstop
set vq0_value = $&vq0
meas tran idda avg i(vdda) from = $&tfrom to = $&tstop
let postamp_ua = -1e6 * idda
set postamp_value = $&postamp_ua

* IN PHASE
alter @vtia[sin] = [ 1.6 -2.4m 150k 1n 0 0 ]
tran 10n $&tstop 0 40n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
meas tran vi1 avg vi from = $&tfrom to = $&tstop
set vi1_value = $&vi1
meas tran vq1 avg vq from = $&tfrom to = $&tstop
set vq1_value = $&vq1

* QUADRATURE
alter @vtia[sin] = [ 1.6 -2.4m 150k 1n 0 -90 ]
tran 10n $&tstop 0 40n
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
meas tran vi2 avg vi from = $&tfrom to = $&tstop
set vi2_value = $&vi2
meas tran vq2 avg vq from = $&tfrom to = $&tstop
set vq2_value = $&vq2

* Measured values live in their own transient plots, so they are carried over as variables.
let vi0 = $vi0_value
let vq0 = $vq0_value
let vi1 = $vi1_value
let vq1 = $vq1_value
let vi2 = $vi2_value
let vq2 = $vq2_value
let gain_i = (vi1 - vi0) / 2.4e-3
let gain_q = (vq2 - vq0) / 2.4e-3
let zt_equiv_mohm = gain_i * 240k / 1e6
let offset_na = 1e9 * vi0 / (gain_i * 240k)
let iq_mismatch_pct = 100 * (gain_q / gain_i - 1)
let crosstalk_pct = 100 * (vq1 - vq0) / (vi1 - vi0)
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "zt_equiv_mohm = $&zt_equiv_mohm"
echo "offset_na = $&offset_na"
echo "iq_mismatch_pct = $&iq_mismatch_pct"
echo "crosstalk_pct = $&crosstalk_pct"
echo "inn_na = $inn_value"
echo "postamp_ua = $postamp_value"
.endc
.end
