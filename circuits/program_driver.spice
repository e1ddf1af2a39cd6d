* Program driver
.subckt program_driver VSS VPROG VSP VTUN_SEL TUNI WINDOWB PROGRAM_LEVELB ERASE_LEVEL INPUT_ERASEB

* input tunnel line
XM1 TUNI PROGRAM_LEVELB VSP VPROG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF in a few ns
XM2 TUNI WINDOWB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 1 pF in a few ns
XM3 TUNI ERASE_LEVEL hold_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM4 holds the line in a cell erase
XM4 hold_stack INPUT_ERASEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM3 holds the line in a cell erase
XM5 TUNI INPUT_ERASEB VTUN_SEL VPROG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF in a few ns in the input erase
.ends program_driver
