postamp differential and common-mode loop gain, demodulators in place

* The postamp is rebuilt from its own parts so that its loops can be opened, which needs its file here.
.include $ROOT/circuit/postamp.sp

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vpd PD_H 0 0
vpdb PDB_H 0 {vdd}
ib_post IB_POST 0 dc 5u
vrefb VREFB 0 1.6

* SOURCES
vtia TIA 0 1.6
rtia TIA INP 100
vref REF 0 1.6
rref REF INN 10Meg
cref INN 0 25p

* POSTAMP, OPENED AT THE SUMMING NODES AND AT THE CMFB GATE LINE
xfbp INP SUMP OUTP 0 postamp_feedback
xfbn INN SUMN OUTN 0 postamp_feedback
xota GP GN OUTP OUTN VREFB CMOUT CMCTL IB_POST PD_H PDB_H VDDA 0 postamp_ota
cwire_sump SUMP 0 50f
cwire_sumn SUMN 0 50f
cwire_outp OUTP 0 100f
cwire_outn OUTN 0 100f

* TIAN PROBES
vprobep GP SUMP dc 0 ac 0
vproben GN SUMN dc 0 ac 0
iprobep 0 SUMP dc 0 ac 0
iproben 0 SUMN dc 0 ac 0
vprobec CMCTL CMOUT dc 0 ac 0
iprobec 0 CMOUT dc 0 ac 0

* DEMODULATORS AND LOADS
vclk CLK 0 {vdd}
vclkb CLKB 0 0
xdemi OUTP OUTN OUTIP OUTIN CLK CLKB VDDA 0 demod
xdemq OUTP OUTN OUTQP OUTQN CLKB CLK VDDA 0 demod
cloadip OUTIP 0 10p
cloadin OUTIN 0 10p
cloadqp OUTQP 0 10p
cloadqn OUTQN 0 10p

.control
set num_threads=1

* Tian's double injection gives T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driver) / v(load) from the
* voltage run and Ti = i(driver) / i(load) from the current run, both currents leaving the injected node.
* The voltage runs are the plots ac1 and ac3.

* DIFFERENTIAL LOOP
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1k 1G
let vxd = v(sump) - v(sumn)
let vyd = v(gp) - v(gn)
let tv = -vxd / vyd
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1k 1G
let iyd = -(i(vprobep) - i(vproben))
let ixd = 2 - iyd
let ti = ixd / iyd
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

let post_pm_deg = -999
let post_fc = -1
meas ac post_fc when loop_db = 0 fall = 1
if post_fc > 0
  meas ac post_ph find loop_deg at = post_fc
  let post_pm_deg = 180 + post_ph
end
meas ac post_lg150_db find loop_db at = 150k
let post_fc_mhz = post_fc / 1e6
let post_lg150 = 10 ^ (post_lg150_db / 20)
echo "post_pm_deg = $&post_pm_deg"
echo "post_fc_mhz = $&post_fc_mhz"
echo "post_lg150 = $&post_lg150"

* COMMON-MODE LOOP
alter @vprobec[acmag] = 1
ac dec 40 1k 1G
let tvc = -v(cmout) / v(cmctl)
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 1k 1G
let iyc = -i(vprobec)
let tic = (1 - iyc) / iyc
let cmloop = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)

let cmfb_pm_deg = -999
let cmfb_fc = -1
meas ac cmfb_fc when cmloop_db = 0 fall = 1
if cmfb_fc > 0
  meas ac cmfb_ph find cmloop_deg at = cmfb_fc
  let cmfb_pm_deg = 180 + cmfb_ph
end
meas ac cmfb_dc_db find cmloop_db at = 1k
echo "cmfb_pm_deg = $&cmfb_pm_deg"
let cmfb_fc_mhz = cmfb_fc / 1e6
echo "cmfb_fc_mhz = $&cmfb_fc_mhz"
echo "cmfb_dc_db = $&cmfb_dc_db"
.endc
.end
