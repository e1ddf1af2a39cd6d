* StrongARM latch with SR output
.subckt strongarm VDD VSS INP INN CLK OUT OUTB
* input pair and tail
XTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long to cut off-state leakage at 85 C; speed is not critical
XINP p INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs swing near the rails, so offset is not critical
XINN q INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XINP
* regeneration
XRN1 sb s p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
XRN2 s sb q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
XRP1 sb s VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
XRP2 s sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
* reset while CLK is low
XPRE1 sb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets a few fF in well under 1 ns
XPRE2 s CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets a few fF in well under 1 ns
XPRE3 p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets a few fF in well under 1 ns
XPRE4 q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets a few fF in well under 1 ns
* equal loads on both sides
XBUF1P si s VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffers keep the SR latch state off the regeneration nodes
XBUF1N si s VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffers keep the SR latch state off the regeneration nodes
XBUF2P sbi sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XBUF1P
XBUF2N sbi sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XBUF1N
* decision hold
* If the preamplifier output reverses while CLK is high, the input device under the low side turns off and
* that node floats, and pFET leakage lifts it past the other side's threshold within a microsecond at 85 C.
* A weak pull-down from each node's own buffer keeps the low side low until CLK falls. Its tail opens
* while CLK is low, because a hold left on through the reset kept one side near 0.7 V at ss_cold.
XHOLD1 sb sbi hold_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ far above the off-state leakage, far below the regenerative pair
XHOLD2 s si hold_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XHOLD1
XHOLDT hold_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in series with the weak holds
* latch reset from CLK
XRSTP rst CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
XRSTN rst CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum size
* NOR SR latch, OUT side a three-input NOR with rst
XNOR1P o1 si VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the nFET width
XNOR2P o3 OUTB o1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the nFET width
XNOR5P OUT rst o3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the pull-up while reset; COMP is read microseconds later, so the third device costs no speed that matters
XNOR1N OUT si VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a logic input
XNOR2N OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a logic input
XNOR5N OUT rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds OUT low while CLK is low, so the latch has one DC state
XNOR3P o2 sbi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nFET width
XNOR4P OUTB OUT o2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nFET width
XNOR3N OUTB sbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a logic input
XNOR4N OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XNOR2N
.ends
