drivers_levels
* Line levels of one row, both columns, the program driver and the source switch, input erase included

.include $ROOT/circuits/mode_driver.spice
.include $ROOT/circuits/row_driver.spice
.include $ROOT/circuits/column_driver.spice
.include $ROOT/circuits/program_driver.spice

.param vsp=4.0 vcgp=2.5 vdp=0 vtun=4.6 vinh=2.3

* supplies and bench levels
VDD vdd 0 {vdd}
VPROG vprog 0 {vprog}
VSWITCH vdd vdd_switch 0
VSP vsp 0 {vsp}
VCGP vcgp_sel 0 {vcgp}
VDP vdp_sel 0 {vdp}
VTUN vtun_sel 0 {vtun}
VINH vinh 0 {vinh}
VPRE vpre_source 0 {vdd-0.25}
RPRE vpre_source vpre 10k

* controller outputs, through kit inverters
VMODE0 mode0_source 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0 19.8u 0 19.802u {vdd} 22u {vdd} 22.002u 0 27u 0 27.002u {vdd} 40u {vdd} 40.002u 0 46u 0 46.002u {vdd} 53u {vdd} 53.002u 0)
VMODE1 mode1_source 0 pwl(0 0 15u 0 15.002u {vdd} 19.8u {vdd} 19.802u 0 22u 0 22.002u {vdd} 37u {vdd} 37.002u 0 46u 0 46.002u {vdd} 53u {vdd} 53.002u 0)
VROWSEL rowsel_source 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0 15u 0 15.002u {vdd} 22u {vdd} 22.002u 0 27u 0 27.002u {vdd} 32u {vdd} 32.002u 0 37u 0 37.002u {vdd} 45u {vdd} 45.002u 0)
VPULSE pulse_source 0 pwl(0 0 16u 0 16.002u {vdd} 19u {vdd} 19.002u 0 23u 0 23.002u {vdd} 26u {vdd} 26.002u 0 28u 0 28.002u {vdd} 31u {vdd} 31.002u 0 33u 0 33.002u {vdd} 36u {vdd} 36.002u 0 47u 0 47.002u {vdd} 50u {vdd} 50.002u 0)
VPRECHARGE precharge_source 0 pwl(0 0 19.9u 0 19.902u {vdd} 21.5u {vdd} 21.502u 0 37.5u 0 37.502u {vdd} 39.5u {vdd} 39.502u 0)
VCOL col_source 0 0
VERASEI erasei_source 0 pwl(0 0 46u 0 46.002u {vdd} 53u {vdd} 53.002u 0)
XI1 mode0_mid mode0_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2 mode0_mid mode0_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3 mode0 mode0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4 mode0 mode0_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5 mode1_mid mode1_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI6 mode1_mid mode1_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI7 mode1 mode1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI8 mode1 mode1_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI9 rowsel_mid rowsel_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI10 rowsel_mid rowsel_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI11 rowsel rowsel_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI12 rowsel rowsel_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI13 pulse_mid pulse_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI14 pulse_mid pulse_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI15 pulse_in pulse_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI16 pulse_in pulse_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI17 precharge_mid precharge_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI18 precharge_mid precharge_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI19 precharge precharge_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI20 precharge precharge_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* COL feeds the w- driver and its inverse the w+ driver
XI21 colsel_plus col_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI22 colsel_plus col_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI23 colsel_minus colsel_plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI24 colsel_minus colsel_plus 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI25 erasei_mid erasei_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI26 erasei_mid erasei_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI27 erasei erasei_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI28 erasei erasei_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drivers
XGOOD vdd 0 vprog hold vdd_good
XMODE vdd 0 vprog hold mode0 mode1 pulse_in precharge erasei colsel_plus colsel_minus vinh vcgp_sel source_read
+ read_mode window windowb program_level program_levelb erase_level erase_levelb prog progb
+ cg_other cg_selected bl_connect select_plus select_minus prechargeb input_erase input_eraseb input_select mode_driver
XPROGRAM 0 vprog vsp vtun_sel tuni windowb program_levelb erase_level input_eraseb program_driver
XSOURCE vdd_switch 0 vprog vsp vs prog progb source_read source_switch
XROW vdd 0 vprog vs cg ind pin rowsel read_mode window windowb cg_other cg_selected input_erase row_driver
XPLUS vdd 0 vprog vs bl_plus blc_plus tun_plus vdp_sel vtun_sel vinh vsp vpre select_plus select_minus
+ windowb bl_connect program_level program_levelb erase_level erase_levelb prechargeb input_select column_driver
XMINUS vdd 0 vprog vs bl_minus blc_minus tun_minus vdp_sel vtun_sel vinh vsp vpre select_minus select_plus
+ windowb bl_connect program_level program_levelb erase_level erase_levelb prechargeb input_select column_driver

* the other seven rows, as a load on the level lines
CROWS cg_other 0 5.6p $ seven control-gate lines at 0.8 pF

* array stand-in: line capacitances, input device, one cell on each bit line
VARRAY vs vs_array 0
CVS vs_array 0 20p
CTUNI tuni 0 1p
CCG cg 0 0.8p
CBLP bl_plus 0 1.2p
CBLM bl_minus 0 1.2p
CTUNP tun_plus 0 0.3p
CTUNM tun_minus 0 0.3p
XINPUT ind ind vs_array vs_array sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCELLP bl_plus cg vs_array vs_array sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCELLM bl_minus cg vs_array vs_array sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input sink at the top of its range, with a pad and wire estimate
IREF vdd sink_gate 700n
XSINKREF sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK pin sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN pin 0 0.5p

* clamp stand-ins with the 2 uA bit-line bias
VCLAMP clamp_level 0 {vdd-0.25}
ICLAMP clamp_gate 0 2u
XCLAMPREF clamp_gate clamp_gate clamp_level vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBIASP vdd blc_plus 2u
IBIASM vdd blc_minus 2u
XCLAMPP 0 clamp_gate blc_plus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLAMPM 0 clamp_gate blc_minus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(VPROG) v(vdd) v(vsp) v(vcgp_sel) v(vdp_sel) v(vtun_sel) v(vinh) v(vprog) v(vs) v(cg) v(ind) v(pin) v(bl_plus) v(bl_minus)
.save v(blc_plus) v(blc_minus) v(tun_plus) v(tun_minus) v(tuni) v(vpre) v(prechargeb) v(bl_connect) v(cg_other) v(cg_selected)
.save v(read_mode) v(windowb) v(program_levelb) v(erase_levelb) v(progb) v(xrow.enableb) v(input_eraseb) v(xmode.input_selectb)
.save @m.xsource.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xsource.xm19.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsource.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
* No floating gate here, so the kit's charge tolerance serves, four times faster than 1e-18 C.
.option chgtol=1e-14
.tran 10n 58u 0 50n

.control
echo "drivers_levels: transient of 58 us"
run
let vdd_level = v(vdd)[0]
let vsp_level = v(vsp)[0]
let vcgp_level = v(vcgp_sel)[0]
let vdp_level = v(vdp_sel)[0]
let vtun_level = v(vtun_sel)[0]
let vinh_level = v(vinh)[0]
let vprog_level = v(vprog)[0]
let worst_level_error = 0
echo "drivers_levels: read at 4.5 us"
meas tran read_vs find v(vs) at=4.5u
meas tran read_cg find v(cg) at=4.5u
meas tran read_ind find v(ind) at=4.5u
meas tran read_pin find v(pin) at=4.5u
meas tran read_bl_plus find v(bl_plus) at=4.5u
meas tran read_bl_minus find v(bl_minus) at=4.5u
meas tran read_tun_plus find v(tun_plus) at=4.5u
meas tran read_tun_minus find v(tun_minus) at=4.5u
meas tran read_tuni find v(tuni) at=4.5u
meas tran read_blc_plus find v(blc_plus) at=4.5u
meas tran read_blc_minus find v(blc_minus) at=4.5u
let read_vs_error = abs(read_vs - vdd_level)
let worst_level_error = max(worst_level_error, read_vs_error)
let read_cg_error = abs(read_cg - read_ind)
let worst_level_error = max(worst_level_error, read_cg_error)
let read_ind_error = abs(read_ind - read_pin)
let worst_level_error = max(worst_level_error, read_ind_error)
let read_pin_error = abs(read_pin - read_ind)
let worst_level_error = max(worst_level_error, read_pin_error)
let read_bl_plus_error = abs(read_bl_plus - read_blc_plus)
let worst_level_error = max(worst_level_error, read_bl_plus_error)
let read_bl_minus_error = abs(read_bl_minus - read_blc_minus)
let worst_level_error = max(worst_level_error, read_bl_minus_error)
let read_tun_plus_error = abs(read_tun_plus - 0)
let worst_level_error = max(worst_level_error, read_tun_plus_error)
let read_tun_minus_error = abs(read_tun_minus - 0)
let worst_level_error = max(worst_level_error, read_tun_minus_error)
let read_tuni_error = abs(read_tuni - 0)
let worst_level_error = max(worst_level_error, read_tuni_error)
print read_vs_error read_cg_error read_ind_error read_pin_error read_bl_plus_error read_bl_minus_error read_tun_plus_error read_tun_minus_error read_tuni_error
echo "drivers_levels: verify_selected at 9.5 us"
meas tran verify_selected_vs find v(vs) at=9.5u
meas tran verify_selected_cg find v(cg) at=9.5u
meas tran verify_selected_ind find v(ind) at=9.5u
meas tran verify_selected_pin find v(pin) at=9.5u
meas tran verify_selected_bl_plus find v(bl_plus) at=9.5u
meas tran verify_selected_bl_minus find v(bl_minus) at=9.5u
meas tran verify_selected_tun_plus find v(tun_plus) at=9.5u
meas tran verify_selected_tun_minus find v(tun_minus) at=9.5u
meas tran verify_selected_tuni find v(tuni) at=9.5u
meas tran verify_selected_blc_plus find v(blc_plus) at=9.5u
meas tran verify_selected_blc_minus find v(blc_minus) at=9.5u
let verify_selected_vs_error = abs(verify_selected_vs - vdd_level)
let worst_level_error = max(worst_level_error, verify_selected_vs_error)
let verify_selected_cg_error = abs(verify_selected_cg - verify_selected_ind)
let worst_level_error = max(worst_level_error, verify_selected_cg_error)
let verify_selected_ind_error = abs(verify_selected_ind - verify_selected_pin)
let worst_level_error = max(worst_level_error, verify_selected_ind_error)
let verify_selected_pin_error = abs(verify_selected_pin - verify_selected_ind)
let worst_level_error = max(worst_level_error, verify_selected_pin_error)
let verify_selected_bl_plus_error = abs(verify_selected_bl_plus - verify_selected_blc_plus)
let worst_level_error = max(worst_level_error, verify_selected_bl_plus_error)
let verify_selected_bl_minus_error = abs(verify_selected_bl_minus - verify_selected_blc_minus)
let worst_level_error = max(worst_level_error, verify_selected_bl_minus_error)
let verify_selected_tun_plus_error = abs(verify_selected_tun_plus - 0)
let worst_level_error = max(worst_level_error, verify_selected_tun_plus_error)
let verify_selected_tun_minus_error = abs(verify_selected_tun_minus - 0)
let worst_level_error = max(worst_level_error, verify_selected_tun_minus_error)
let verify_selected_tuni_error = abs(verify_selected_tuni - 0)
let worst_level_error = max(worst_level_error, verify_selected_tuni_error)
print verify_selected_vs_error verify_selected_cg_error verify_selected_ind_error verify_selected_pin_error verify_selected_bl_plus_error verify_selected_bl_minus_error verify_selected_tun_plus_error verify_selected_tun_minus_error verify_selected_tuni_error
echo "drivers_levels: verify_unselected at 14.5 us"
meas tran verify_unselected_vs find v(vs) at=14.5u
meas tran verify_unselected_cg find v(cg) at=14.5u
meas tran verify_unselected_ind find v(ind) at=14.5u
meas tran verify_unselected_pin find v(pin) at=14.5u
meas tran verify_unselected_bl_plus find v(bl_plus) at=14.5u
meas tran verify_unselected_bl_minus find v(bl_minus) at=14.5u
meas tran verify_unselected_tun_plus find v(tun_plus) at=14.5u
meas tran verify_unselected_tun_minus find v(tun_minus) at=14.5u
meas tran verify_unselected_tuni find v(tuni) at=14.5u
meas tran verify_unselected_blc_plus find v(blc_plus) at=14.5u
meas tran verify_unselected_blc_minus find v(blc_minus) at=14.5u
let verify_unselected_vs_error = abs(verify_unselected_vs - vdd_level)
let worst_level_error = max(worst_level_error, verify_unselected_vs_error)
let verify_unselected_cg_error = abs(verify_unselected_cg - vinh_level)
let worst_level_error = max(worst_level_error, verify_unselected_cg_error)
let verify_unselected_ind_error = abs(verify_unselected_ind - verify_unselected_vs)
let worst_level_error = max(worst_level_error, verify_unselected_ind_error)
let verify_unselected_pin_error = max(max(0.4 - verify_unselected_pin, verify_unselected_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, verify_unselected_pin_error)
let verify_unselected_bl_plus_error = abs(verify_unselected_bl_plus - verify_unselected_blc_plus)
let worst_level_error = max(worst_level_error, verify_unselected_bl_plus_error)
let verify_unselected_bl_minus_error = abs(verify_unselected_bl_minus - verify_unselected_blc_minus)
let worst_level_error = max(worst_level_error, verify_unselected_bl_minus_error)
let verify_unselected_tun_plus_error = abs(verify_unselected_tun_plus - 0)
let worst_level_error = max(worst_level_error, verify_unselected_tun_plus_error)
let verify_unselected_tun_minus_error = abs(verify_unselected_tun_minus - 0)
let worst_level_error = max(worst_level_error, verify_unselected_tun_minus_error)
let verify_unselected_tuni_error = abs(verify_unselected_tuni - 0)
let worst_level_error = max(worst_level_error, verify_unselected_tuni_error)
print verify_unselected_vs_error verify_unselected_cg_error verify_unselected_ind_error verify_unselected_pin_error verify_unselected_bl_plus_error verify_unselected_bl_minus_error verify_unselected_tun_plus_error verify_unselected_tun_minus_error verify_unselected_tuni_error
echo "drivers_levels: program_selected at 18.5 us"
meas tran program_selected_vs find v(vs) at=18.5u
meas tran program_selected_cg find v(cg) at=18.5u
meas tran program_selected_ind find v(ind) at=18.5u
meas tran program_selected_pin find v(pin) at=18.5u
meas tran program_selected_bl_plus find v(bl_plus) at=18.5u
meas tran program_selected_bl_minus find v(bl_minus) at=18.5u
meas tran program_selected_tun_plus find v(tun_plus) at=18.5u
meas tran program_selected_tun_minus find v(tun_minus) at=18.5u
meas tran program_selected_tuni find v(tuni) at=18.5u
meas tran program_selected_blc_plus find v(blc_plus) at=18.5u
meas tran program_selected_blc_minus find v(blc_minus) at=18.5u
let program_selected_vs_error = abs(program_selected_vs - vsp_level)
let worst_level_error = max(worst_level_error, program_selected_vs_error)
let program_selected_cg_error = abs(program_selected_cg - vcgp_level)
let worst_level_error = max(worst_level_error, program_selected_cg_error)
let program_selected_ind_error = abs(program_selected_ind - program_selected_vs)
let worst_level_error = max(worst_level_error, program_selected_ind_error)
let program_selected_pin_error = max(max(0.4 - program_selected_pin, program_selected_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, program_selected_pin_error)
let program_selected_bl_plus_error = abs(program_selected_bl_plus - vdp_level)
let worst_level_error = max(worst_level_error, program_selected_bl_plus_error)
let program_selected_bl_minus_error = abs(program_selected_bl_minus - program_selected_vs)
let worst_level_error = max(worst_level_error, program_selected_bl_minus_error)
let program_selected_tun_plus_error = abs(program_selected_tun_plus - vsp_level)
let worst_level_error = max(worst_level_error, program_selected_tun_plus_error)
let program_selected_tun_minus_error = abs(program_selected_tun_minus - vsp_level)
let worst_level_error = max(worst_level_error, program_selected_tun_minus_error)
let program_selected_tuni_error = abs(program_selected_tuni - vsp_level)
let worst_level_error = max(worst_level_error, program_selected_tuni_error)
print program_selected_vs_error program_selected_cg_error program_selected_ind_error program_selected_pin_error program_selected_bl_plus_error program_selected_bl_minus_error program_selected_tun_plus_error program_selected_tun_minus_error program_selected_tuni_error
echo "drivers_levels: program_unselected at 25.5 us"
meas tran program_unselected_vs find v(vs) at=25.5u
meas tran program_unselected_cg find v(cg) at=25.5u
meas tran program_unselected_ind find v(ind) at=25.5u
meas tran program_unselected_pin find v(pin) at=25.5u
meas tran program_unselected_bl_plus find v(bl_plus) at=25.5u
meas tran program_unselected_bl_minus find v(bl_minus) at=25.5u
meas tran program_unselected_tun_plus find v(tun_plus) at=25.5u
meas tran program_unselected_tun_minus find v(tun_minus) at=25.5u
meas tran program_unselected_tuni find v(tuni) at=25.5u
meas tran program_unselected_blc_plus find v(blc_plus) at=25.5u
meas tran program_unselected_blc_minus find v(blc_minus) at=25.5u
let program_unselected_vs_error = abs(program_unselected_vs - vsp_level)
let worst_level_error = max(worst_level_error, program_unselected_vs_error)
let program_unselected_cg_error = abs(program_unselected_cg - vprog_level)
let worst_level_error = max(worst_level_error, program_unselected_cg_error)
let program_unselected_ind_error = abs(program_unselected_ind - program_unselected_vs)
let worst_level_error = max(worst_level_error, program_unselected_ind_error)
let program_unselected_pin_error = max(max(0.4 - program_unselected_pin, program_unselected_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, program_unselected_pin_error)
let program_unselected_bl_plus_error = abs(program_unselected_bl_plus - vdp_level)
let worst_level_error = max(worst_level_error, program_unselected_bl_plus_error)
let program_unselected_bl_minus_error = abs(program_unselected_bl_minus - program_unselected_vs)
let worst_level_error = max(worst_level_error, program_unselected_bl_minus_error)
let program_unselected_tun_plus_error = abs(program_unselected_tun_plus - vsp_level)
let worst_level_error = max(worst_level_error, program_unselected_tun_plus_error)
let program_unselected_tun_minus_error = abs(program_unselected_tun_minus - vsp_level)
let worst_level_error = max(worst_level_error, program_unselected_tun_minus_error)
let program_unselected_tuni_error = abs(program_unselected_tuni - vsp_level)
let worst_level_error = max(worst_level_error, program_unselected_tuni_error)
print program_unselected_vs_error program_unselected_cg_error program_unselected_ind_error program_unselected_pin_error program_unselected_bl_plus_error program_unselected_bl_minus_error program_unselected_tun_plus_error program_unselected_tun_minus_error program_unselected_tuni_error
echo "drivers_levels: erase_selected at 30.5 us"
meas tran erase_selected_vs find v(vs) at=30.5u
meas tran erase_selected_cg find v(cg) at=30.5u
meas tran erase_selected_ind find v(ind) at=30.5u
meas tran erase_selected_pin find v(pin) at=30.5u
meas tran erase_selected_bl_plus find v(bl_plus) at=30.5u
meas tran erase_selected_bl_minus find v(bl_minus) at=30.5u
meas tran erase_selected_tun_plus find v(tun_plus) at=30.5u
meas tran erase_selected_tun_minus find v(tun_minus) at=30.5u
meas tran erase_selected_tuni find v(tuni) at=30.5u
meas tran erase_selected_blc_plus find v(blc_plus) at=30.5u
meas tran erase_selected_blc_minus find v(blc_minus) at=30.5u
let erase_selected_vs_error = abs(erase_selected_vs - vdd_level)
let worst_level_error = max(worst_level_error, erase_selected_vs_error)
let erase_selected_cg_error = abs(erase_selected_cg - 0)
let worst_level_error = max(worst_level_error, erase_selected_cg_error)
let erase_selected_ind_error = abs(erase_selected_ind - erase_selected_vs)
let worst_level_error = max(worst_level_error, erase_selected_ind_error)
let erase_selected_pin_error = max(max(0.4 - erase_selected_pin, erase_selected_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, erase_selected_pin_error)
let erase_selected_bl_plus_error = abs(erase_selected_bl_plus - erase_selected_vs)
let worst_level_error = max(worst_level_error, erase_selected_bl_plus_error)
let erase_selected_bl_minus_error = abs(erase_selected_bl_minus - erase_selected_vs)
let worst_level_error = max(worst_level_error, erase_selected_bl_minus_error)
let erase_selected_tun_plus_error = abs(erase_selected_tun_plus - vtun_level)
let worst_level_error = max(worst_level_error, erase_selected_tun_plus_error)
let erase_selected_tun_minus_error = abs(erase_selected_tun_minus - vinh_level)
let worst_level_error = max(worst_level_error, erase_selected_tun_minus_error)
let erase_selected_tuni_error = abs(erase_selected_tuni - 0)
let worst_level_error = max(worst_level_error, erase_selected_tuni_error)
print erase_selected_vs_error erase_selected_cg_error erase_selected_ind_error erase_selected_pin_error erase_selected_bl_plus_error erase_selected_bl_minus_error erase_selected_tun_plus_error erase_selected_tun_minus_error erase_selected_tuni_error
echo "drivers_levels: erase_unselected at 35.5 us"
meas tran erase_unselected_vs find v(vs) at=35.5u
meas tran erase_unselected_cg find v(cg) at=35.5u
meas tran erase_unselected_ind find v(ind) at=35.5u
meas tran erase_unselected_pin find v(pin) at=35.5u
meas tran erase_unselected_bl_plus find v(bl_plus) at=35.5u
meas tran erase_unselected_bl_minus find v(bl_minus) at=35.5u
meas tran erase_unselected_tun_plus find v(tun_plus) at=35.5u
meas tran erase_unselected_tun_minus find v(tun_minus) at=35.5u
meas tran erase_unselected_tuni find v(tuni) at=35.5u
meas tran erase_unselected_blc_plus find v(blc_plus) at=35.5u
meas tran erase_unselected_blc_minus find v(blc_minus) at=35.5u
let erase_unselected_vs_error = abs(erase_unselected_vs - vdd_level)
let worst_level_error = max(worst_level_error, erase_unselected_vs_error)
let erase_unselected_cg_error = abs(erase_unselected_cg - vinh_level)
let worst_level_error = max(worst_level_error, erase_unselected_cg_error)
let erase_unselected_ind_error = abs(erase_unselected_ind - erase_unselected_vs)
let worst_level_error = max(worst_level_error, erase_unselected_ind_error)
let erase_unselected_pin_error = max(max(0.4 - erase_unselected_pin, erase_unselected_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, erase_unselected_pin_error)
let erase_unselected_bl_plus_error = abs(erase_unselected_bl_plus - erase_unselected_vs)
let worst_level_error = max(worst_level_error, erase_unselected_bl_plus_error)
let erase_unselected_bl_minus_error = abs(erase_unselected_bl_minus - erase_unselected_vs)
let worst_level_error = max(worst_level_error, erase_unselected_bl_minus_error)
let erase_unselected_tun_plus_error = abs(erase_unselected_tun_plus - vtun_level)
let worst_level_error = max(worst_level_error, erase_unselected_tun_plus_error)
let erase_unselected_tun_minus_error = abs(erase_unselected_tun_minus - vinh_level)
let worst_level_error = max(worst_level_error, erase_unselected_tun_minus_error)
let erase_unselected_tuni_error = abs(erase_unselected_tuni - 0)
let worst_level_error = max(worst_level_error, erase_unselected_tuni_error)
print erase_unselected_vs_error erase_unselected_cg_error erase_unselected_ind_error erase_unselected_pin_error erase_unselected_bl_plus_error erase_unselected_bl_minus_error erase_unselected_tun_plus_error erase_unselected_tun_minus_error erase_unselected_tuni_error
echo "drivers_levels: read_again at 44.5 us"
meas tran read_again_vs find v(vs) at=44.5u
meas tran read_again_cg find v(cg) at=44.5u
meas tran read_again_ind find v(ind) at=44.5u
meas tran read_again_pin find v(pin) at=44.5u
meas tran read_again_bl_plus find v(bl_plus) at=44.5u
meas tran read_again_bl_minus find v(bl_minus) at=44.5u
meas tran read_again_tun_plus find v(tun_plus) at=44.5u
meas tran read_again_tun_minus find v(tun_minus) at=44.5u
meas tran read_again_tuni find v(tuni) at=44.5u
meas tran read_again_blc_plus find v(blc_plus) at=44.5u
meas tran read_again_blc_minus find v(blc_minus) at=44.5u
let read_again_vs_error = abs(read_again_vs - vdd_level)
let worst_level_error = max(worst_level_error, read_again_vs_error)
let read_again_cg_error = abs(read_again_cg - read_again_ind)
let worst_level_error = max(worst_level_error, read_again_cg_error)
let read_again_ind_error = abs(read_again_ind - read_again_pin)
let worst_level_error = max(worst_level_error, read_again_ind_error)
let read_again_pin_error = abs(read_again_pin - read_again_ind)
let worst_level_error = max(worst_level_error, read_again_pin_error)
let read_again_bl_plus_error = abs(read_again_bl_plus - read_again_blc_plus)
let worst_level_error = max(worst_level_error, read_again_bl_plus_error)
let read_again_bl_minus_error = abs(read_again_bl_minus - read_again_blc_minus)
let worst_level_error = max(worst_level_error, read_again_bl_minus_error)
let read_again_tun_plus_error = abs(read_again_tun_plus - 0)
let worst_level_error = max(worst_level_error, read_again_tun_plus_error)
let read_again_tun_minus_error = abs(read_again_tun_minus - 0)
let worst_level_error = max(worst_level_error, read_again_tun_minus_error)
let read_again_tuni_error = abs(read_again_tuni - 0)
let worst_level_error = max(worst_level_error, read_again_tuni_error)
print read_again_vs_error read_again_cg_error read_again_ind_error read_again_pin_error read_again_bl_plus_error read_again_bl_minus_error read_again_tun_plus_error read_again_tun_minus_error read_again_tuni_error
echo "drivers_levels: input_erase at 49.5 us"
meas tran input_erase_vs find v(vs) at=49.5u
meas tran input_erase_cg find v(cg) at=49.5u
meas tran input_erase_ind find v(ind) at=49.5u
meas tran input_erase_pin find v(pin) at=49.5u
meas tran input_erase_bl_plus find v(bl_plus) at=49.5u
meas tran input_erase_bl_minus find v(bl_minus) at=49.5u
meas tran input_erase_tun_plus find v(tun_plus) at=49.5u
meas tran input_erase_tun_minus find v(tun_minus) at=49.5u
meas tran input_erase_tuni find v(tuni) at=49.5u
meas tran input_erase_blc_plus find v(blc_plus) at=49.5u
meas tran input_erase_blc_minus find v(blc_minus) at=49.5u
let input_erase_vs_error = abs(input_erase_vs - vdd_level)
let worst_level_error = max(worst_level_error, input_erase_vs_error)
let input_erase_cg_error = abs(input_erase_cg - 0)
let worst_level_error = max(worst_level_error, input_erase_cg_error)
let input_erase_ind_error = abs(input_erase_ind - input_erase_vs)
let worst_level_error = max(worst_level_error, input_erase_ind_error)
let input_erase_pin_error = max(max(0.4 - input_erase_pin, input_erase_pin - vdd_level + 0.25), 0)
let worst_level_error = max(worst_level_error, input_erase_pin_error)
let input_erase_bl_plus_error = abs(input_erase_bl_plus - input_erase_vs)
let worst_level_error = max(worst_level_error, input_erase_bl_plus_error)
let input_erase_bl_minus_error = abs(input_erase_bl_minus - input_erase_vs)
let worst_level_error = max(worst_level_error, input_erase_bl_minus_error)
let input_erase_tun_plus_error = abs(input_erase_tun_plus - vinh_level)
let worst_level_error = max(worst_level_error, input_erase_tun_plus_error)
let input_erase_tun_minus_error = abs(input_erase_tun_minus - vinh_level)
let worst_level_error = max(worst_level_error, input_erase_tun_minus_error)
let input_erase_tuni_error = abs(input_erase_tuni - vtun_level)
let worst_level_error = max(worst_level_error, input_erase_tuni_error)
print input_erase_vs_error input_erase_cg_error input_erase_ind_error input_erase_pin_error input_erase_bl_plus_error input_erase_bl_minus_error input_erase_tun_plus_error input_erase_tun_minus_error input_erase_tuni_error
let input_erase_level_error = input_erase_vs_error
let input_erase_level_error = max(input_erase_level_error, input_erase_cg_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_ind_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_pin_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_bl_plus_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_bl_minus_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_tun_plus_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_tun_minus_error)
let input_erase_level_error = max(input_erase_level_error, input_erase_tuni_error)
* no tunnel line may pass VINH while the input erase starts or ends, or a column would see an erase
let tunnel_pair = max(v(tun_plus), v(tun_minus))
meas tran input_erase_tunnel_peak max tunnel_pair from=45.5u to=55u
let input_erase_tunnel_error = max(input_erase_tunnel_peak - vinh_level, 0)
let input_erase_level_error = max(input_erase_level_error, input_erase_tunnel_error)
let worst_level_error = max(worst_level_error, input_erase_tunnel_error)
print input_erase_level_error
echo "drivers_levels: read_last at 57.5 us"
meas tran read_last_vs find v(vs) at=57.5u
meas tran read_last_cg find v(cg) at=57.5u
meas tran read_last_ind find v(ind) at=57.5u
meas tran read_last_pin find v(pin) at=57.5u
meas tran read_last_bl_plus find v(bl_plus) at=57.5u
meas tran read_last_bl_minus find v(bl_minus) at=57.5u
meas tran read_last_tun_plus find v(tun_plus) at=57.5u
meas tran read_last_tun_minus find v(tun_minus) at=57.5u
meas tran read_last_tuni find v(tuni) at=57.5u
meas tran read_last_blc_plus find v(blc_plus) at=57.5u
meas tran read_last_blc_minus find v(blc_minus) at=57.5u
let read_last_vs_error = abs(read_last_vs - vdd_level)
let worst_level_error = max(worst_level_error, read_last_vs_error)
let read_last_cg_error = abs(read_last_cg - read_last_ind)
let worst_level_error = max(worst_level_error, read_last_cg_error)
let read_last_ind_error = abs(read_last_ind - read_last_pin)
let worst_level_error = max(worst_level_error, read_last_ind_error)
let read_last_pin_error = abs(read_last_pin - read_last_ind)
let worst_level_error = max(worst_level_error, read_last_pin_error)
let read_last_bl_plus_error = abs(read_last_bl_plus - read_last_blc_plus)
let worst_level_error = max(worst_level_error, read_last_bl_plus_error)
let read_last_bl_minus_error = abs(read_last_bl_minus - read_last_blc_minus)
let worst_level_error = max(worst_level_error, read_last_bl_minus_error)
let read_last_tun_plus_error = abs(read_last_tun_plus - 0)
let worst_level_error = max(worst_level_error, read_last_tun_plus_error)
let read_last_tun_minus_error = abs(read_last_tun_minus - 0)
let worst_level_error = max(worst_level_error, read_last_tun_minus_error)
let read_last_tuni_error = abs(read_last_tuni - 0)
let worst_level_error = max(worst_level_error, read_last_tuni_error)
print read_last_vs_error read_last_cg_error read_last_ind_error read_last_pin_error read_last_bl_plus_error read_last_bl_minus_error read_last_tun_plus_error read_last_tun_minus_error read_last_tuni_error
print worst_level_error

echo "drivers_levels: source switch overlap"
let read_switch = abs(@m.xsource.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xsource.xm19.msky130_fd_pr__pfet_g5v0d10v5[id])
let program_switch = abs(@m.xsource.xm2.msky130_fd_pr__pfet_g5v0d10v5[id])
let both_on = (read_switch lt program_switch)*read_switch + (read_switch ge program_switch)*program_switch
meas tran overlap_current max both_on

echo "drivers_levels: 1.8 V nodes"
meas tran pin_highest max v(pin)
let stress = max(max(abs(v(pin)), abs(v(pin) - v(vdd))), max(abs(v(blc_plus)), abs(v(blc_plus) - v(vdd))))
let stress = max(stress, max(abs(v(blc_minus)), abs(v(blc_minus) - v(vdd))))
let stress = max(stress, max(abs(v(vpre) - v(blc_plus)), abs(v(vpre) - v(blc_minus))))
let stress = max(stress, max(abs(v(prechargeb) - v(blc_plus)), abs(v(prechargeb) - v(blc_minus))))
let stress = max(stress, max(abs(v(pin) - v(blc_plus)), abs(v(pin) - v(blc_minus))))
meas tran stress_1v8 max stress
let clamp_above_vdd = max(v(blc_plus) - v(vdd), v(blc_minus) - v(vdd))
meas tran blc_above_vdd max clamp_above_vdd

echo "drivers_levels: pulse sequencing"
* VS leaves VDD at 0.1 V above it and is back within 0.2 V of it
let vs_mark = vdd_level + 0.1
let vs_back = vdd_level + 0.2
let vprog_mark = vprog_level - 0.3
let vcgp_mark = vcgp_level - 0.2
meas tran selected_gate_up when v(cg)=$&vcgp_mark rise=1 td=15.9u
meas tran selected_source_up when v(vs)=$&vs_mark rise=1 td=15.9u
meas tran selected_source_down when v(vs)=$&vs_back fall=1 td=18.9u
meas tran selected_gate_down when v(cg)=$&vcgp_mark fall=1 td=18.9u
meas tran inhibit_gate_up when v(cg)=$&vprog_mark rise=1 td=22.9u
meas tran inhibit_source_up when v(vs)=$&vs_mark rise=1 td=22.9u
meas tran inhibit_source_down when v(vs)=$&vs_back fall=1 td=25.9u
meas tran inhibit_gate_down when v(cg)=$&vprog_mark fall=1 td=25.9u
let selected_lead_ns = (selected_source_up - selected_gate_up) * 1e9
let selected_lag_ns = (selected_gate_down - selected_source_down) * 1e9
let inhibit_lead_ns = (inhibit_source_up - inhibit_gate_up) * 1e9
let inhibit_lag_ns = (inhibit_gate_down - inhibit_source_down) * 1e9
print selected_lead_ns selected_lag_ns inhibit_lead_ns inhibit_lag_ns

echo "drivers_levels: VS slope"
let vs_slope = deriv(v(vs))
meas tran vs_rise_fastest max vs_slope from=15.9u to=27.9u
meas tran vs_fall_fastest min vs_slope from=15.9u to=27.9u
let vs_rise_v_per_us = vs_rise_fastest * 1e-6
let vs_fall_v_per_us = -vs_fall_fastest * 1e-6
print vs_rise_v_per_us vs_fall_v_per_us

echo "drivers_levels: VPROG current in read and verify"
meas tran vprog_read avg i(VPROG) from=3u to=4.5u
meas tran vprog_verify avg i(VPROG) from=8u to=9.5u
let vprog_read_na = -vprog_read * 1e9
let vprog_verify_ua = -vprog_verify * 1e6
print vprog_read_na vprog_verify_ua

echo "drivers_levels: asserted levels of the ratioed shifters"
meas tran read_mode_low find v(read_mode) at=9.5u
meas tran enable_low find v(xrow.enableb) at=9.5u
meas tran window_low find v(windowb) at=18.5u
meas tran program_level_low find v(program_levelb) at=18.5u
meas tran source_low find v(progb) at=18.5u
meas tran erase_level_low find v(erase_levelb) at=30.5u
meas tran input_erase_low find v(input_eraseb) at=49.5u
meas tran input_erase_enable_low find v(xrow.enableb) at=49.5u
meas tran input_select_low find v(xmode.input_selectb) at=49.5u
let shifter_low_worst = max(max(read_mode_low, enable_low), max(window_low, program_level_low))
let shifter_low_worst = max(shifter_low_worst, max(source_low, erase_level_low))
let shifter_low_worst = max(shifter_low_worst, max(input_erase_low, input_erase_enable_low))
let shifter_low_worst = max(shifter_low_worst, input_select_low)
print shifter_low_worst
meas tran input_erase_idle_min min v(input_eraseb) from=1u to=45u
let input_erase_idle_drop = vprog_level - input_erase_idle_min
print input_erase_idle_drop

echo "drivers_levels: 5 V nodes"
let high = max(max(v(cg), v(ind)), max(v(vs), v(tuni)))
let high = max(high, max(max(v(bl_plus), v(bl_minus)), max(v(tun_plus), v(tun_minus))))
let high = max(high, max(v(bl_connect), max(v(cg_other), v(cg_selected))))
meas tran highest_5v_node max high
let low = min(min(v(cg), v(ind)), min(v(vs), v(tuni)))
let low = min(low, min(min(v(bl_plus), v(bl_minus)), min(v(tun_plus), v(tun_minus))))
meas tran lowest_5v_node min low
.endc
.end
