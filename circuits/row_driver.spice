* Row driver
.subckt row_driver VDD VSS VPROG VS CG IND PIN ROWSEL READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE

* row enable
* Read mode and the input erase enable every row. XM1 is off in read mode, so only an enabled row outside read
* draws its current. In the input erase every control gate then takes CG_SELECTED, which is VSS in an erase.
XM1 enableb READ_MODE VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a few uA in the selected row outside read mode
XM2 enableb ROWSEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats XM1 from 1.62 V
XM3 enableb READ_MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM18 enableb INPUT_ERASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate swings to VPROG
XM4 enable enableb VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three switch gates in a few ns
XM5 enable enableb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives three switch gates in a few ns

* late enable for the drain switches
* On selection the control gate first discharges from VINH into VS through the drain, and only then does the pin
* join the drain. The pin then rises by charge sharing to about 1.5 V, not towards VINH.
XM6 enable_late enableb VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 10 ns behind XM4
XM7 enable_late enableb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the pin switch in a few ns

* control gate to the input drain
XM8 CG enable gate_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns
XM9 gate_stack WINDOWB IND VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns

* input pin to the input drain, in read and in the verify of this row
XM10 PIN enable_late pin_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XM11 under 1 mV at 700 nA
XM11 pin_stack WINDOWB IND VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XM10 under 1 mV at 700 nA

* input drain to VS otherwise
XM12 IND enable_late VS VS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes the control-gate discharge on selection
XM13 IND WINDOWB VS VS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 3 mV at the 700 nA park current

* control-gate levels while isolated, from CG_OTHER for the other rows and CG_SELECTED for this row in a pulse
XM14 CG enable CG_OTHER VPROG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns
XM15 CG enable level_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns
XM16 level_stack WINDOW CG_SELECTED VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns

* pin park
* A source follower from the isolated drain holds PIN one threshold below VDD. It carries no current while the pin is connected.
XM17 IND VDD PIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PIN 0.56 to 1.19 V from 300 to 700 nA over the corners
.ends row_driver
