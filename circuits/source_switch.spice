* Source switch
.subckt source_switch VDD VSS VPROG VSP VS PROG PROGB SOURCE_READ

* Each switch gate moves through a current limit, and a Miller capacitor from VS holds it on its plateau
* while VS moves, so VS ramps at the limit current over the MIM capacitance, about 20 V/us, whatever the
* array load and the bench's source impedance.

* read switch
XM1 VS gate_read VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 1 mV at 24 uA of read current
XC1 VS gate_read sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ sets the falling slope of VS with XM7
XM19 VS keep_gate VDD keeper_well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds VS within 0.1 V of VDD before VPROG rises and while the read switch turns off

* program switch
XM2 VS gate_program VSP top sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ under 10 mV at 100 uA of injection current
XC2 VS gate_program sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ sets the rising slope of VS with XM11

* VS reservoir
* With every cell off, as in a program pulse with no row selected, VS carries little more than junctions. The
* switch gate that lets go would then kick it through its Miller capacitor, by up to 1.4 V above VSP.
XC3 VS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ about 3.6 pF, holds those kicks near 0.3 V

* read gate driver, enabled once the program switch is off
XM3 read_enable_inv PROGB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM4 read_enable_inv program_off VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM5 read_enable_inv PROGB stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM6 stack1 program_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM7 gate_read read_enable_inv VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limit current of the falling VS ramp
XM8 gate_read read_enable_inv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limit current, turns the read switch off without a step on VS

* program gate driver, enabled once the read switch is off
XM9 gate_program PROG top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limit current, turns the program switch off without a step on VS
XM10 gate_program read_off top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM9
XM11 gate_program PROG stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limit current of the rising VS ramp
XM12 stack2 read_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ negligible drop beside XM11

* program switch off, above about 3.5 V of gate
XM13 program_high_inv gate_program VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, for a high threshold
XM14 program_high_inv gate_program VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for a high threshold
XM15 program_off program_high_inv VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM16 program_off program_high_inv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* read switch off, below about 1.2 V of gate
XM17 read_off gate_read VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for a low threshold
XM18 read_off gate_read VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, for a low threshold

* VS back on VDD
* The read gate leaves its Miller plateau only once VS has stopped falling at VDD, so a threshold above
* the plateau senses VS itself.
XM20 read_high_inv gate_read VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, for a threshold above the plateau
XM21 read_high_inv gate_read VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for a threshold above the plateau
XM22 SOURCE_READ read_high_inv VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM23 SOURCE_READ read_high_inv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* VS keeper
* XM19 comes on once the read switch is fully on and goes off only once the read switch is off, so VS never
* floats while the read gate falls, and never snaps down at the end of a program pulse.
XM24 keep_gate SOURCE_READ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM25 keep_gate read_on top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM26 read_on read_off VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM27 read_on read_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* well switches
* While VPROG is still near or below VDD, an n-well or off-level gate on VPROG lets VS, on VDD, leak into a
* lower VSP through the program switch, and a keeper well on VS forward-biases whenever VS is pulled
* below VDD. top follows the higher of VPROG and VDD, which is never below VS or VSP, and keeper_well the
* higher of VS and VDD. top also feeds the program and keeper gate drivers, so a comparator hands it from
* VDD to VPROG where the two rails cross, rather than leaving it to float while they are within a
* threshold. The VPROG side conducts only a threshold later, so no current runs from VPROG into VDD.
XM28 top VDD VPROG top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully on in every mode once VPROG is up
XM29 top vprog_high VDD top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while VPROG is below VDD
XM30 keeper_well VDD VS keeper_well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the keeper well as VS ramps up
XM31 keeper_well VS VDD keeper_well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only while VS is below VDD

* VPROG above VDD
* XM32 copies the current of its diode XM33 when VPROG equals VDD, so vprog_high trips where the rails cross.
XM32 vprog_high crossing VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XM33
XM33 crossing crossing VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets crossing a threshold below VDD
XM34 crossing crossing VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode in series with XM33, so the static current stays near threshold
XM35 vprog_high crossing VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors XM34
.ends source_switch
