* Floating-gate weight array
* Row r carries input half r (even rows INPn, odd rows INNn), columns P (w+) and N (w-).
.subckt vmm_array VS VSS TUNP TUNN TUNI BLP BLN
+ CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7
+ IND0 IND1 IND2 IND3 IND4 IND5 IND6 IND7
+ FGP0 FGP1 FGP2 FGP3 FGP4 FGP5 FGP6 FGP7
+ FGN0 FGN1 FGN2 FGN3 FGN4 FGN5 FGN6 FGN7
+ FGI0 FGI1 FGI2 FGI3 FGI4 FGI5 FGI6 FGI7

* row 0
XMI0 IND0 FGI0 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 8 keeps 1 uA in moderate inversion, IC near 1
XCI0 FGI0 CG0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 128 fF sets kcg near 0.89
XTI0 TUNI FGI0 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98  $ small oxide area keeps ktun low, so the erase field stays high
XMP0 BLP FGP0 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP0 FGP0 CG0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP0 TUNP FGP0 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN0 BLN FGN0 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN0 FGN0 CG0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN0 TUNN FGN0 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 1
XMI1 IND1 FGI1 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI1 FGI1 CG1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI1 TUNI FGI1 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP1 BLP FGP1 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1 FGP1 CG1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP1 TUNP FGP1 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN1 BLN FGN1 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN1 FGN1 CG1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN1 TUNN FGN1 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 2
XMI2 IND2 FGI2 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI2 FGI2 CG2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI2 TUNI FGI2 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP2 BLP FGP2 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP2 FGP2 CG2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP2 TUNP FGP2 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN2 BLN FGN2 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN2 FGN2 CG2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN2 TUNN FGN2 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 3
XMI3 IND3 FGI3 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI3 FGI3 CG3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI3 TUNI FGI3 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP3 BLP FGP3 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP3 FGP3 CG3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP3 TUNP FGP3 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN3 BLN FGN3 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN3 FGN3 CG3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN3 TUNN FGN3 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 4
XMI4 IND4 FGI4 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI4 FGI4 CG4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI4 TUNI FGI4 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP4 BLP FGP4 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP4 FGP4 CG4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP4 TUNP FGP4 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN4 BLN FGN4 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN4 FGN4 CG4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN4 TUNN FGN4 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 5
XMI5 IND5 FGI5 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI5 FGI5 CG5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI5 TUNI FGI5 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP5 BLP FGP5 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP5 FGP5 CG5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP5 TUNP FGP5 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN5 BLN FGN5 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN5 FGN5 CG5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN5 TUNN FGN5 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 6
XMI6 IND6 FGI6 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI6 FGI6 CG6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI6 TUNI FGI6 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP6 BLP FGP6 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP6 FGP6 CG6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP6 TUNP FGP6 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN6 BLN FGN6 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN6 FGN6 CG6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN6 TUNN FGN6 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

* row 7
XMI7 IND7 FGI7 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCI7 FGI7 CG7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTI7 TUNI FGI7 TUNI TUNI sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMP7 BLP FGP7 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP7 FGP7 CG7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTP7 TUNP FGP7 TUNP TUNP sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMN7 BLN FGN7 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN7 FGN7 CG7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XTN7 TUNN FGN7 TUNN TUNN sky130_fd_pr__pfet_01v8 w=0.7 l=0.7 ad=0.2 as=0.2 pd=1.98 ps=1.98

.ends vmm_array
