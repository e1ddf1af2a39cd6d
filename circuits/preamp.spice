* Current comparator preamplifier
.subckt preamp VDD VSS IN ITGT OUTP OUTN EN
* enable
* While disabled, OUTN sits on VDD, so the source follower keeps carrying ITGT into the buffer and the
* pin never empties, and the input inverter's foot is open, so nothing else draws current.
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
XPUN OUTN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage into OUTN stays in the femtoamperes while enabled
XFOOT foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ negligible beside the long XAN

* summing node
* SUM is internal. Only the cell current and the buffer's drain meet here, so the pin's capacitance stays
* outside the follower loop. Every device that can leak into SUM is long or reverse biased, because a
* minimum-length pFET from VDD leaked 1.6 nA into it at ff_hot.
XPASS IN EN SUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the cell current, so its resistance adds no error

* target buffer
* A regulated common gate. XCG passes ITGT from SUM to the pin without mismatch, and XAMP holds the pin
* at its own gate-source voltage, 0.36 V (ff_hot) to 0.50 V (fs_cold), moving by about 12 mV from 3 nA to
* 1 uA. The loop is dominated by the pin's pole and needs XAMP's pole well above it at 1 uA with 1 pF.
XCG SUM GATE ITGT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, so the amplifier's pole stays high; low threshold leaves SUM 0.12 V of headroom at ss_cold
XAMP GATE ITGT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and low-threshold for a low pin level
XLOAD VDD GATE VSS sky130_fd_pr__res_high_po_0p35 l=600 $ 1.1 to 2.6 uA, a gain of about 15 to 25 and an 11% to 35% overshoot at 1 uA with 1 pF

* input inverter
XAN OUTN SUM foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for a gain near 200; with XAP sets SUM between 0.55 and 0.9 V
XAP OUTN SUM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio to XAN places SUM above the sink follower's reach limit

* followers
XSOURCE VDD OUTN SUM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies up to 1 uA with its gate below VDD at -40 C; long against DIBL leakage at 85 C
XSINK VSS OUTN SUM OUTN sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ well on its gate, so forward well bias lets it sink at -40 C and reverse bias holds 85 C leakage near 1 pA; narrow, because its source-well capacitance is multiplied by the inverter gain
C1 OUTN VSS 10f $ wire and XSINK well estimate

* output inverter
XBN OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XAN so the threshold tracks SUM
XBP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times XAP places the decision about 0.1 V above SUM, inside the dead zone
.ends
