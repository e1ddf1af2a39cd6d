* Mode driver
.subckt mode_driver VDD VSS VPROG HOLD MODE0 MODE1 PULSE PRECHARGE ERASEI COLP COLN VINH VCGP_SEL SOURCE_READ
+ READ_MODE WINDOW WINDOWB PROGRAM_LEVEL PROGRAM_LEVELB ERASE_LEVEL ERASE_LEVELB PROG PROGB
+ CG_OTHER CG_SELECTED BL_CONNECT SELECTP SELECTN PRECHARGEB INPUT_ERASE INPUT_ERASEB INPUT_SELECT

* mode inverter
XM1 mode0b MODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM2 mode0b MODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pulse in program or erase
XM3 pulseb MODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM4 pulseb PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM5 pulseb MODE1 pulse_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum
XM6 pulse_stack PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum

* level phase, from one delay after the pulse until one delay after VS is back on VDD
* XM57 holds the phase while the source switch reports VS away from VDD, whatever the ramp takes.
XM7 level pulseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the rising delay with XC1
XM8 level pulseb level_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the falling delay with XC1
XM57 level_stack SOURCE_READ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 V gate, negligible drop beside XM8
XC1 level VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one phase delay
XM9 levelb level VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM10 levelb level VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* source phase, two delays after the pulse edges
XM11 source levelb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the rising delay with XC2
XM12 source levelb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, sets the falling delay with XC2
XC2 source VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one phase delay

* The window opens with the pulse and closes one delay after the level phase. The levels follow the pulse one
* delay late and end one delay after the source switch reports VS back on VDD. The source switch moves only
* inside the level phase, so every control gate and tunnel line reaches its pulse level before VS leaves VDD
* and keeps it until VS is back, however long the ramp takes.

* hold inverter
XM13 holdb HOLD VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 holdb HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Each VPROG-domain command below is a ratioed shifter. A weak pFET holds the node high, which is the read state,
* and 1.8 V-driven nFETs pull it low only while hold is released, so it draws current only while asserted.

* read state
XM15 READ_MODE VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, draws a few uA outside read mode
XM16 READ_MODE MODE0 read_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM18 beats XM15 from 1.62 V
XM17 READ_MODE MODE1 read_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM18 beats XM15 from 1.62 V
XM18 read_stack holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the pair above it

* window, from the pulse to two delays after it
XM19 WINDOWB VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM20 WINDOWB MODE1 window_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM19 from 1.62 V
XM21 window_stack1 PULSE window_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM19 from 1.62 V
XM22 WINDOWB source window_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series beat XM19 from 1.62 V
XM23 window_stack2 holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the pull-downs above it
XM24 WINDOW WINDOWB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the row and column switches in a few ns
XM25 WINDOW WINDOWB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the row and column switches in a few ns

* program level
XM26 PROGRAM_LEVELB VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM27 PROGRAM_LEVELB level program_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM26 from 1.62 V
XM28 program_stack1 mode0b program_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM26 from 1.62 V
XM29 program_stack2 holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the pull-downs above it
XM30 PROGRAM_LEVEL PROGRAM_LEVELB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level switches in a few ns
XM31 PROGRAM_LEVEL PROGRAM_LEVELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the level switches in a few ns

* erase level
XM32 ERASE_LEVELB VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM33 ERASE_LEVELB level erase_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM32 from 1.62 V
XM34 erase_stack1 MODE0 erase_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series beat XM32 from 1.62 V
XM35 erase_stack2 holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the pull-downs above it
XM36 ERASE_LEVEL ERASE_LEVELB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level switches in a few ns
XM37 ERASE_LEVEL ERASE_LEVELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the level switches in a few ns

* input erase level, the erase level with ERASEI high
XM58 INPUT_ERASEB VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM59 INPUT_ERASEB ERASEI input_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM58 from 1.62 V
XM60 input_stack1 level input_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM58 from 1.62 V
XM61 input_stack2 MODE0 input_stack3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM58 from 1.62 V
XM62 input_stack3 holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the pull-downs above it
XM63 INPUT_ERASE INPUT_ERASEB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight row enables and the tunnel switches in a few ns
XM64 INPUT_ERASE INPUT_ERASEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives eight row enables and the TUNI switches in a few ns

* input select, high for as long as ERASEI is
* The column drivers' tunnel switches take this rather than the input erase level. Switched with the level,
* they raced the erase level at its end and lifted the selected tunnel line 0.23 V above VINH.
XM65 input_selectb VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM66 input_selectb ERASEI select_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series beat XM65 from 1.62 V
XM67 select_stack holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the pull-down above it
XM68 INPUT_SELECT input_selectb VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four tunnel switches in a few ns
XM69 INPUT_SELECT input_selectb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four tunnel switches in a few ns

* source switch command, inside the program level
XM38 PROGB VSS VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the 1.8 V pull-downs at fs_cold
XM39 PROGB PULSE source_stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM38 from 1.62 V
XM40 source_stack1 source source_stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM38 from 1.62 V
XM41 source_stack2 mode0b source_stack3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series beat XM38 from 1.62 V
XM42 source_stack3 holdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the pull-downs above it
XM43 PROG PROGB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the source switch in a few ns
XM44 PROG PROGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the source switch in a few ns

* column select
* A plain cross-coupled shifter without hold, because the select acts only together with a level command.
XM45 SELECTP SELECTN VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to XM47 from 1.62 V at fs_cold
XM46 SELECTN SELECTP VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to XM48 from 1.62 V at fs_cold
XM47 SELECTP COLN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats XM45 from 1.62 V
XM48 SELECTN COLP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats XM46 from 1.62 V

* control-gate level of the other rows, VINH or VPROG
XM49 CG_OTHER PROGRAM_LEVELB VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lifts seven control gates, 5.6 pF, in a few ns
XM50 CG_OTHER PROGRAM_LEVELB VINH VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns seven control gates to VINH in a few ns

* control-gate level of the selected row in a pulse, VCGP_SEL or VSS
XM51 CG_SELECTED PROGRAM_LEVEL VCGP_SEL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns
XM52 CG_SELECTED PROGRAM_LEVELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.8 pF in a few ns

* bit-line isolation gate
* It rises slowly, because a fast edge couples BLC above VDD before the channel forms.
XM53 BL_CONNECT WINDOW VPROG VPROG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, closes both switches in tens of ns
XM54 BL_CONNECT WINDOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens both switches in a few ns

* precharge
XM55 PRECHARGEB PRECHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM56 PRECHARGEB PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends mode_driver
