powerup
* Power-up in either supply order, with every level shifter started in either state

.include $ROOT/circuits/mode_driver.spice
.include $ROOT/circuits/row_driver.spice
.include $ROOT/circuits/column_driver.spice
.include $ROOT/circuits/program_driver.spice

* The first supply is up at t=0, and VPROG starts at 30% of its level, where a latch
* can already hold either state. The second supply ramps from 50 to 70 us.
.param vprog_first=1 start=0
.param vsp=4.0 vcgp=2.5 vdp=0 vtun=4.6 vinh=2.3
.param vprog_up={vprog_first*10u+(1-vprog_first)*50u}
.param vdd_early={(1-vprog_first)*vdd}
.param vdd_up={vprog_first*50u+(1-vprog_first)*1u}

* supplies, with the bench levels following VPROG
VPROG vprog 0 pwl(0 {0.3*vprog} {vprog_up} {0.3*vprog} {vprog_up+20u} {vprog})
VSUPPLY vdd_source 0 pwl(0 {vdd_early} {vdd_up} {vdd_early} {vdd_up+20u} {vdd})
RSUPPLY vdd_source vdd 10
VSP vsp 0 pwl(0 {0.3*vsp} {vprog_up} {0.3*vsp} {vprog_up+20u} {vsp})
VCGP vcgp_sel 0 pwl(0 {0.3*vcgp} {vprog_up} {0.3*vcgp} {vprog_up+20u} {vcgp})
VDP vdp_sel 0 {vdp}
VTUN vtun_sel 0 pwl(0 {0.3*vtun} {vprog_up} {0.3*vtun} {vprog_up+20u} {vtun})
VINH vinh 0 pwl(0 {0.3*vinh} {vprog_up} {0.3*vinh} {vprog_up+20u} {vinh})
RPRE vdd vpre 100k
XPRE vpre vpre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* controller outputs held low by its reset, through kit inverters
XI1 low_mid 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2 low_mid 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3 low low_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4 low low_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5 colsel_plus low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI6 colsel_plus low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drivers
XGOOD vdd 0 vprog hold vdd_good
XMODE vdd 0 vprog hold low low low low low colsel_plus low vinh vcgp_sel source_read
+ read_mode window windowb program_level program_levelb erase_level erase_levelb prog progb
+ cg_other cg_selected bl_connect select_plus select_minus prechargeb input_erase input_eraseb input_select mode_driver
XPROGRAM 0 vprog vsp vtun_sel tuni windowb program_levelb erase_level input_eraseb program_driver
XSOURCE vdd 0 vprog vsp vs prog progb source_read source_switch
XROW vdd 0 vprog vs cg ind pin low read_mode window windowb cg_other cg_selected input_erase row_driver
XPLUS vdd 0 vprog vs bl_plus blc_plus tun_plus vdp_sel vtun_sel vinh vsp vpre select_plus select_minus
+ windowb bl_connect program_level program_levelb erase_level erase_levelb prechargeb input_select column_driver
XMINUS vdd 0 vprog vs bl_minus blc_minus tun_minus vdp_sel vtun_sel vinh vsp vpre select_minus select_plus
+ windowb bl_connect program_level program_levelb erase_level erase_levelb prechargeb input_select column_driver

* the other seven rows, as a load on the level lines
CROWS cg_other 0 5.6p $ seven control-gate lines at 0.8 pF

* array stand-in: line capacitances, input device, one cell on each bit line
CVS vs 0 20p
CTUNI tuni 0 1p
CCG cg 0 0.8p
CBLP bl_plus 0 1.2p
CBLM bl_minus 0 1.2p
CTUNP tun_plus 0 0.3p
CTUNM tun_minus 0 0.3p
XINPUT ind ind vs vs sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCELLP bl_plus cg vs vs sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCELLM bl_minus cg vs vs sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input sink of 500 nA, with a pad and wire estimate
IREF vdd sink_gate 500n
XSINKREF sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK pin sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN pin 0 0.5p

* clamp stand-ins with the 2 uA bit-line bias
RCLAMP vdd clamp_gate 200k
XCLAMPREF clamp_gate clamp_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBIASP vdd blc_plus 2u
IBIASM vdd blc_minus 2u
XCLAMPP 0 clamp_gate blc_plus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLAMPM 0 clamp_gate blc_minus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shifter outputs in the chosen state, start=1 being the unsafe one
.ic v(read_mode)={(1-start)*0.3*vprog}
.ic v(window)={start*0.3*vprog} v(windowb)={(1-start)*0.3*vprog}
.ic v(program_level)={start*0.3*vprog} v(program_levelb)={(1-start)*0.3*vprog}
.ic v(erase_level)={start*0.3*vprog} v(erase_levelb)={(1-start)*0.3*vprog}
.ic v(prog)={start*0.3*vprog} v(progb)={(1-start)*0.3*vprog}
.ic v(select_plus)={start*0.3*vprog} v(select_minus)={(1-start)*0.3*vprog}
.ic v(xrow.enable)={(1-start)*0.3*vprog} v(xrow.enableb)={start*0.3*vprog}

.save v(vdd) v(vprog) v(hold) v(vs) v(cg) v(ind) v(pin) v(bl_plus) v(bl_minus) v(blc_plus) v(blc_minus)
.save v(tun_plus) v(tun_minus) v(tuni)
.save @m.xsource.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xsource.xm19.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsource.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
* No floating gate here, so the kit's charge tolerance serves, four times faster than 1e-18 C.
.option chgtol=1e-14
.tran 10n 110u 0 200n

.control
let vs_deviation = 0
let tunnel_deviation = 0
let tuni_deviation = 0
let cg_deviation = 0
let pin_deviation = 0
let bit_line_deviation = 0
let overlap_current = 0
let vdd_highest = 0
let tunnel_highest = 0
let tuni_highest = 0
let vs_above_vdd = 0
let tunnel_last_high_us = 0
let source_last_off_us = 0
let hold_release_vdd = 0
foreach first 1 0
  foreach state 0 1
    echo "powerup: vprog_first=$first start=$state"
    alterparam vprog_first=$first
    alterparam start=$state
    reset
    run
    meas tran end_vs find v(vs) at=105u
    meas tran end_vdd find v(vdd) at=105u
    meas tran end_tun_plus find v(tun_plus) at=105u
    meas tran end_tun_minus find v(tun_minus) at=105u
    meas tran end_tuni find v(tuni) at=105u
    meas tran end_cg find v(cg) at=105u
    meas tran end_ind find v(ind) at=105u
    meas tran end_pin find v(pin) at=105u
    meas tran end_bl_plus find v(bl_plus) at=105u
    meas tran end_bl_minus find v(bl_minus) at=105u
    meas tran end_blc_plus find v(blc_plus) at=105u
    meas tran end_blc_minus find v(blc_minus) at=105u
    let vs_deviation = max(vs_deviation, abs(end_vs - end_vdd))
    let tunnel_deviation = max(tunnel_deviation, max(abs(end_tun_plus), abs(end_tun_minus)))
    let tuni_deviation = max(tuni_deviation, abs(end_tuni))
    let cg_deviation = max(cg_deviation, abs(end_cg - end_ind))
    let pin_deviation = max(pin_deviation, abs(end_pin - end_ind))
    let bit_line_deviation = max(bit_line_deviation, max(abs(end_bl_plus - end_blc_plus), abs(end_bl_minus - end_blc_minus)))
    let read_switch = abs(@m.xsource.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xsource.xm19.msky130_fd_pr__pfet_g5v0d10v5[id])
    let program_switch = abs(@m.xsource.xm2.msky130_fd_pr__pfet_g5v0d10v5[id])
    let both_on = (read_switch lt program_switch)*read_switch + (read_switch ge program_switch)*program_switch
    let overlap_current = max(overlap_current, vecmax(both_on))
    let vdd_highest = max(vdd_highest, vecmax(v(vdd)))
    let tunnel_highest = max(tunnel_highest, max(vecmax(v(tun_plus)), vecmax(v(tun_minus))))
    let tuni_highest = max(tuni_highest, vecmax(v(tuni)))
    let vs_above_vdd = max(vs_above_vdd, vecmax(v(vs) - v(vdd)))
    let tunnel_high = (v(tun_plus) gt 0.1) + (v(tun_minus) gt 0.1) + (v(tuni) gt 0.1)
    let tunnel_last_high_us = max(tunnel_last_high_us, vecmax(time * (tunnel_high gt 0)) * 1e6)
    let source_off = abs(v(vs) - v(vdd)) gt 0.1
    let hold_release_vdd = max(hold_release_vdd, vecmax(v(vdd) * (v(hold) gt 0.5 * v(vprog))))
    let source_last_off_us = max(source_last_off_us, vecmax(time * source_off) * 1e6)
  end
end
echo "powerup: after both supplies are up"
print vs_deviation tunnel_deviation tuni_deviation cg_deviation pin_deviation bit_line_deviation
print overlap_current vdd_highest tunnel_highest tuni_highest vs_above_vdd tunnel_last_high_us source_last_off_us hold_release_vdd
.endc
.end
