* Bit-line clamp
.subckt clamp VDD VSS BL OUTM OUTC SENSE SENSEB VBN VREF
* The clamp is built from two parts so that a testbench can open the loop at GATE.
Xamplifier VDD VSS BL GATE VBN VREF clamp_amplifier
Xcascode VDD VSS BL GATE OUTM OUTC SENSE SENSEB clamp_cascode
.ends clamp

* Clamp error amplifier
.subckt clamp_amplifier VDD VSS BL GATE VBN VREF
* tail, four units of the 1/1 VBN diode for 2 uA
XMTA TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* Narrow thick-oxide devices, because their high gate-source voltage keeps TAIL low enough for GATE
* to reach the cascode's gate level at 10 uA and sf_cold.
XMR LOAD VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB GATE BL TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror load
* Low-threshold like the cascode, so LOAD, the level GATE rests at, follows the cascode across corners.
XML LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO GATE LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lag-lead load
* About 3 Mohm to LOAD at DC for accuracy, 0.48 Mohm above about 1 MHz for phase margin at 10 uA, where
* fast devices with high-sheet poly at -40 C leave the least. The large resistor sits behind the small
* one, so its parasitic capacitance stays off GATE.
XRH GATE LAG VSS sky130_fd_pr__res_high_po_0p35 l=480
XRD LAG LOAD VSS sky130_fd_pr__res_high_po_0p35 l=2500
XCH LAG LOAD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends clamp_amplifier

* Clamp cascode and output steering
.subckt clamp_cascode VDD VSS BL GATE OUTM OUTC SENSE SENSEB
* cascode
* Low-threshold, so 10 uA needs a gate level the amplifier can reach at sf_cold. The n-well on
* VDD rather than BL cuts its leakage at ff_hot, where the loop must still close at 1 nA.
XMC DRAIN GATE BL VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.6 ad=1.04 as=1.04 pd=7.78 ps=7.78

* to OUTM while SENSE is low
* Transmission gates, about 0.1 V drop at 12 uA and ss_cold. The pFET halves are low-threshold,
* because DRAIN sits near 0.8 V where a standard pFET barely conducts from a 1.62 V supply.
XPM DRAIN SENSE OUTM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM DRAIN SENSEB OUTM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* to OUTC while SENSE is high
XPC DRAIN SENSEB OUTC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC DRAIN SENSE OUTC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clamp_cascode
