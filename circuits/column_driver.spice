* Column driver
.subckt column_driver VDD VSS VPROG VS BL BLC TUN VDP_SEL VTUN_SEL VINH VSP VPRE SELECT SELECTB
+ WINDOWB BL_CONNECT PROGRAM_LEVEL PROGRAM_LEVELB ERASE_LEVEL ERASE_LEVELB PRECHARGEB INPUT_SELECT

* isolation switch, closed outside a pulse window
XM1 BL BL_CONNECT BLC VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 mV at 10 uA inside the clamp loop

* precharge on the clamp side, through the isolation switch
XM2 BLC PRECHARGEB VPRE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 1.2 pF well inside a microsecond

* drain select level, selected column in a program pulse
XM3 BL PROGRAM_LEVEL drain_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ with XM4 under 30 mV at 100 uA of injection current
XM4 drain_stack DRAIN_SELECT VDP_SEL VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ with XM3 under 30 mV at 100 uA of injection current

* drain select gate, high only for the selected column inside the pulse window
* With XM4 on outside the pulse, XM3 alone held the bit line off VDP_SEL, and at ff_hot it leaked about
* 1 nA from the bit line in verify. Outside the window XM4 is off and XM16 holds the stack node on VS,
* above the bit line, so XM3 sits deep in cutoff. The gate follows the window rather than the program
* level, so XM4 turns off only after XM3. Turned off with the level, both channels' charge landed on the
* floating bit line and pulled it to -0.58 V at ss_cold.
XM17 gate_stack SELECTB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives the 40 um gate of XM4 in a few ns
XM18 DRAIN_SELECT WINDOWB gate_stack VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives the 40 um gate of XM4 in a few ns
XM19 DRAIN_SELECT SELECTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM20 DRAIN_SELECT WINDOWB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM16 drain_stack DRAIN_SELECT VS VS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds a leakage node, back on VS well before the verify

* bit line to VS, other column in a program pulse and every column in an erase pulse
XM5 BL ERASE_LEVELB VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follows VS down to VDD within the phase delay at -40 C
XM6 BL PROGRAM_LEVELB source_stack VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with XM7 follows VS down to VDD within the phase delay at -40 C
XM7 source_stack SELECT VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with XM6 follows VS down to VDD within the phase delay at -40 C

* tunnel-line levels
* While ERASEI is high XM14 keeps VTUN_SEL off both lines, and in the erase level XM15 puts both on VINH.
XM8 TUN WINDOWB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 0.3 pF in a few ns
XM9 TUN PROGRAM_LEVELB VSP VPROG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF in a few ns
XM10 TUN ERASE_LEVELB tunnel_stack VPROG sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series settle 0.3 pF in a few ns
XM11 tunnel_stack SELECTB select_stack VPROG sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series settle 0.3 pF in a few ns
XM14 select_stack INPUT_SELECT VTUN_SEL VPROG sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series settle 0.3 pF in a few ns
XM12 TUN ERASE_LEVEL inhibit_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF in a few ns
XM13 inhibit_stack SELECTB VINH VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.3 pF in a few ns
XM15 inhibit_stack INPUT_SELECT VINH VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM13
.ends column_driver
