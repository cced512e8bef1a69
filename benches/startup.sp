ketlia bias start-up, supply ramp with PD low and PD release from a settled power-down

* SUPPLIES
* VDDA ramps 1 to 11 us and VDDD 11 to 21 us, so the shifters wake with VDDD absent.
* PD rises at 80 us and falls at 140 us.
vdda VDDA 0 pwl(0 0 1u 0 11u {vdd})
vddd VDDD 0 pwl(0 0 11u 0 21u {vddd})
vpd pd_source 0 pwl(0 0 80u 0 80.002u {vddd} 140u {vddd} 140.002u 0)

* LEVEL SHIFTERS
rpd pd_source PD 200
xshift_pd PD PD_H PDB_H VDDD VDDA 0 level_shifter
rfsr VDDD FS_REF 200
xshift_fsr FS_REF FSR_H FSRB_H VDDD VDDA 0 level_shifter

* CLOCK SHIFTER
* The clock source is high from the start, to show that a high input cannot upset the power-up state.
vclk clk_source 0 pwl(0 {vddd} 150u {vddd} 150.002u 0 153.333u 0 153.335u {vddd} 156.667u {vddd} 156.669u 0)
rclk clk_source CLK 200
xshift_clk CLK CLK_H CLKB_H VDDD VDDA 0 level_shifter
cload_clk CLK_H 0 100f
cload_clkb CLKB_H 0 100f

* BIAS CELL
xbias IREF PD_H PDB_H FSR_H FSRB_H VREF VREFB VREFB IB_TIA IB_DCL IB_POST PDX_H PDXB_H PORB_D VDDD VDDA 0 bias

* IREF SINK
iref_bench 0 iref_gate dc 10u
xiref_diode iref_gate iref_gate 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xiref_out IREF iref_gate 0 0 sg13_hv_nmos w=8u l=16u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* LOADS
cload_vref VREF 0 10p
cload_vrefb VREFB 0 10p
vsense_tia ib_tia_diode IB_TIA 0
xload_tia ib_tia_diode ib_tia_diode VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vsense_dcl ib_dcl_diode IB_DCL 0
xload_dcl ib_dcl_diode ib_dcl_diode VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vsense_post ib_post_diode IB_POST 0
xload_post ib_post_diode ib_post_diode VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cload_pdx PDX_H 0 500f
cload_pdxb PDXB_H 0 500f
cload_porb PORB_D 0 20f

* At ss, -40 C with bcs passives the run stops with 'timestep too small' at PDB_H while the PD
* shifter's latch flips on the VDDD ramp (VDDD near 0.9 V). The tighter truncation-error
* tolerance carries it through.
.option trtol=1

.control
set num_threads=1
save v(VDDA) v(VDDD) v(PD) v(PD_H) v(FSR_H) v(CLK) v(CLK_H) v(CLKB_H) v(VREF) v(VREFB) v(PDX_H) v(PORB_D) i(vsense_tia) i(vsense_dcl) i(vsense_post) i(vdda) i(vddd)
tran 5n 220u 0 20n

* REFERENCE TIMES
let vddd_end = 0
let time_supply = -1
let time_pd_fall = -1
meas tran vddd_end find v(VDDD) at=70u
let vddd_90 = 0.9 * vddd_end
let vddd_50 = 0.5 * vddd_end
meas tran time_supply when v(VDDD)=vddd_90 rise=1
meas tran time_pd_fall when v(PD)=vddd_50 fall=1 from=139u
let valid = (time_supply gt 0) and (time_pd_fall gt 0) and (vddd_end gt 0.5)

* SETTLING
* Each output is settled once it stays within 5% of its value at the end of its window (78 us or 218 us).
let settle_a = 0
let settle_b = 0
let case_a = (time ge 0) and (time le 78u)
let case_b = (time ge 139u) and (time le 218u)
foreach signal v(VREF) v(VREFB) i(vsense_tia) i(vsense_dcl) i(vsense_post)
  let final_a = 0
  let final_b = 0
  meas tran final_a find $signal at=78u
  meas tran final_b find $signal at=218u
  let outside_a = abs($signal - final_a) gt 0.05 * abs(final_a)
  let outside_b = abs($signal - final_b) gt 0.05 * abs(final_b)
  let last_a = vecmax(time * outside_a * case_a) - time_supply
  let last_b = vecmax(time * outside_b * case_b) - time_pd_fall
  if abs(final_a) lt 1e-7
    let valid = 0
  end
  if abs(final_b) lt 1e-7
    let valid = 0
  end
  if last_a gt settle_a
    let settle_a = last_a
  end
  if last_b gt settle_b
    let settle_b = last_b
  end
end
let bias_a_us = settle_a * 1e6
let bias_b_us = settle_b * 1e6
let bias_us = bias_a_us
if bias_b_us gt bias_us
  let bias_us = bias_b_us
end
if valid eq 0
  let bias_a_us = 999
  let bias_b_us = 999
  let bias_us = 999
end
echo "bias_a_us = $&bias_a_us"
echo "bias_b_us = $&bias_b_us"
echo "bias_us = $&bias_us"

* RESET RELEASE
let por_a_us = 999
let por_b_us = 999
let porb_a_us = 999
let porb_b_us = 999
let vdda_50 = 0
meas tran vdda_50 find v(VDDA) at=70u
let vdda_50 = 0.5 * vdda_50
meas tran pdx_fall_a when v(PDX_H)=vdda_50 fall=LAST from=1u to=78u
meas tran pdx_fall_b when v(PDX_H)=vdda_50 fall=1 from=139u
meas tran porb_rise_a when v(PORB_D)=vddd_50 rise=LAST from=1u to=78u
meas tran porb_rise_b when v(PORB_D)=vddd_50 rise=1 from=139u
if (pdx_fall_a gt time_supply - 10u) and (pdx_fall_a lt 78u)
  let por_a_us = (pdx_fall_a - time_supply) * 1e6
end
if (pdx_fall_b gt 139u) and (pdx_fall_b lt 218u)
  let por_b_us = (pdx_fall_b - time_pd_fall) * 1e6
end
if (porb_rise_a gt time_supply - 10u) and (porb_rise_a lt 78u)
  let porb_a_us = (porb_rise_a - time_supply) * 1e6
end
if (porb_rise_b gt 139u) and (porb_rise_b lt 218u)
  let porb_b_us = (porb_rise_b - time_pd_fall) * 1e6
end
echo "pdx_release_a_us = $&por_a_us"
echo "pdx_release_b_us = $&por_b_us"
echo "porb_release_a_us = $&porb_a_us"
echo "porb_release_b_us = $&porb_b_us"

* LEVEL SHIFTERS
* Power-up state at 10.9 us, when VDDA is up and VDDD has not started
let shifter_asserted = 0
meas tran pd_h_up find v(PD_H) at=10.9u
meas tran fsr_h_up find v(FSR_H) at=10.9u
meas tran clk_h_up find v(CLK_H) at=10.9u
meas tran vdda_up find v(VDDA) at=10.9u
let shifter_asserted = pd_h_up
if fsr_h_up lt shifter_asserted
  let shifter_asserted = fsr_h_up
end
if clk_h_up lt shifter_asserted
  let shifter_asserted = clk_h_up
end
let shifter_asserted = shifter_asserted / vdda_up
echo "shifter_powerup_ratio = $&shifter_asserted"

let shift_rise_ns = 999
let shift_fall_ns = 999
let shiftb_rise_ns = 999
let shiftb_fall_ns = 999
meas tran clk_fall when v(CLK)=vddd_50 fall=1 from=149u
meas tran clk_rise when v(CLK)=vddd_50 rise=1 from=149u
meas tran clk_h_fall when v(CLK_H)=vdda_50 fall=1 from=149u
meas tran clk_h_rise when v(CLK_H)=vdda_50 rise=1 from=149u
meas tran clkb_h_rise when v(CLKB_H)=vdda_50 rise=1 from=149u
meas tran clkb_h_fall when v(CLKB_H)=vdda_50 fall=1 from=149u
if (clk_fall gt 149u) and (clk_h_fall gt clk_fall) and (clk_h_fall lt clk_fall + 100n)
  let shift_fall_ns = (clk_h_fall - clk_fall) * 1e9
end
if (clk_rise gt 149u) and (clk_h_rise gt clk_rise) and (clk_h_rise lt clk_rise + 100n)
  let shift_rise_ns = (clk_h_rise - clk_rise) * 1e9
end
if (clk_fall gt 149u) and (clkb_h_rise gt clk_fall) and (clkb_h_rise lt clk_fall + 100n)
  let shiftb_rise_ns = (clkb_h_rise - clk_fall) * 1e9
end
if (clk_rise gt 149u) and (clkb_h_fall gt clk_rise) and (clkb_h_fall lt clk_rise + 100n)
  let shiftb_fall_ns = (clkb_h_fall - clk_rise) * 1e9
end
let shift_skew_ns = shift_rise_ns - shift_fall_ns
let shiftb_skew_ns = shiftb_rise_ns - shiftb_fall_ns
echo "shifter_rise_ns = $&shift_rise_ns"
echo "shifter_fall_ns = $&shift_fall_ns"
echo "shifter_duty_skew_ns = $&shift_skew_ns"
echo "shifter_b_rise_ns = $&shiftb_rise_ns"
echo "shifter_b_fall_ns = $&shiftb_fall_ns"
echo "shifter_b_duty_skew_ns = $&shiftb_skew_ns"

* SETTLED VALUES
meas tran vref find v(VREF) at=218u
meas tran vrefb find v(VREFB) at=218u
meas tran ib_tia find i(vsense_tia) at=218u
meas tran ib_dcl find i(vsense_dcl) at=218u
meas tran ib_post find i(vsense_post) at=218u
meas tran idda_on avg i(vdda) from=200u to=218u
meas tran iddd_on avg i(vddd) from=200u to=218u
meas tran idda_pd avg i(vdda) from=125u to=138u
meas tran iddd_pd avg i(vddd) from=125u to=138u
let vrefb_offset_mv = (vrefb - vref) * 1e3
let ib_tia_ua = ib_tia * 1e6
let ib_dcl_ua = ib_dcl * 1e6
let ib_post_ua = ib_post * 1e6
let bias_supply_ua = -(idda_on + iddd_on) * 1e6 - ib_tia_ua - ib_dcl_ua - ib_post_ua
let pd_supply_ua = -(idda_pd + iddd_pd) * 1e6
echo "vref = $&vref"
echo "vrefb_offset_mv = $&vrefb_offset_mv"
echo "ib_tia_ua = $&ib_tia_ua"
echo "ib_dcl_ua = $&ib_dcl_ua"
echo "ib_post_ua = $&ib_post_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "pd_supply_ua = $&pd_supply_ua"
.endc
.end
