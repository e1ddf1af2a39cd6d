* Current comparator preamplifier
.subckt preamp VDD VSS IN ITGT OUTP OUTN EN
* enable
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
XHEAD vsw enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few uA at most; long to keep EN-low leakage low at 85 C
XPDN OUTN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the follower gates low while disabled
XVSW vsw enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched supply at VSS while disabled, not left on leakage
XPDP OUTP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defined output while disabled
* summing node
XPASS IN EN ITGT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the cell current, so its resistance adds no error
* input inverter
XAN OUTN ITGT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for a gain near 200; with XAP sets ITGT between 0.55 and 0.9 V
XAP OUTN ITGT vsw VDD sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio to XAN places the input level above the sink follower's reach limit
* followers
XSOURCE vsw OUTN ITGT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies up to 1 uA with its gate below VDD at -40 C; long against DIBL leakage at 85 C
XSINK VSS OUTN ITGT OUTN sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ well on its gate, so forward well bias lets it sink at -40 C and reverse bias holds 85 C leakage near 1 pA; narrow, because its source-well capacitance is multiplied by the inverter gain
C1 OUTN VSS 10f $ wire and XSINK well estimate
* output inverter
XBN OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XAN so the threshold tracks the input level
XBP OUTP OUTN vsw VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times XAP places the decision about 0.1 V above the input level, inside the dead zone
.ends
