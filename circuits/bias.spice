* Read-path bias
.subckt bias VDD VSS IBIAS READ READB BIASP BIASN VBN VREF VCN VPRE
* Every pFET mirror device is the same 4/2 unit and every VBN device the same 1/1 unit, so the
* ratios are counts of units rather than widths that fall in different model bins.

* reference diode, two units for 1 uA
XP0A IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0B IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias VBN, 0.5 uA
XP1 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* mirror cascode bias VCN, 0.5 uA
* The long diode sets VCN about 0.25 V above the cascode's own gate-source voltage.
XP2 VCN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp reference VREF, 0.5 uA through 0.5 Mohm
* The sink copies the long VCN diode rather than VBN, so its 1.4 V of drain leaves the current unchanged.
XR1 VDD VREF VSS sky130_fd_pr__res_high_po_0p35 l=500
XN3 VREF VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bit-line bias gate, on in read
* The gates are switched rather than the drains, so the sources keep all of their 0.25 V of headroom.
* The pass gate is an nFET alone. IBIAS sits 0.43 V (ss_cold) to 1.02 V (ff_hot) above VSS, which leaves
* it about 1 V of gate drive, while a pFET half was nearly off at ss_cold with no voltage across it and kept
* Newton from converging on the bias block alone.
XN4 BIASG READ IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only passes a gate level, so minimum length
XP5 BIASG READ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit-line bias, four units for 2 uA each
XP6A BIASP BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6B BIASP BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6C BIASP BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6D BIASP BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7A BIASN BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7B BIASN BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7C BIASN BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7D BIASN BIASG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge buffer enables
* The buffer runs only while READ is low. In read, XP8 holds the output device off. The tail and
* sink gates are switched rather than their sources, because switch nodes under the sources kept
* Newton from converging on the bias block alone in verify.
XN5 VBNE READB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes a gate level only
XN6 VBNE READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds tail and sink off in read
XP8 DRIVE READB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* defined state of the idle buffer
* With the buffer off, VPRE and DIODE sat between off devices and moved with gmin. VPRE rests on VDD,
* not on VREF, because the off output device leaks tens of nanoamps at ff_hot, which lifted VREF by 15 mV.
XP12 VPRE READB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds VPRE at VDD in read only
XP13 DIODE READB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the idle mirror off

* precharge buffer first stage, 0.5 uA
XN7 TAIL VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 DRIVE VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN9 DIODE VPRE TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP9 DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP10 DRIVE DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge buffer output stage, 4 uA standing current
* Low-threshold and wide, so it charges a bit line from 0 V with little gate drive. The eight-unit sink
* absorbs the 1 uA of a selected cell on each of the two bit lines.
XP11 VPRE DRIVE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN10A VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10B VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10C VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10D VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10E VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10F VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10G VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10H VPRE VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation with nulling resistor
XC3 DRIVE SPLIT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR2 SPLIT VPRE VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends bias
