* Vector-by-matrix column top
* Row 2k carries INP(k+1) and row 2k+1 carries INN(k+1). Column P holds w+ and column N holds w-.
.subckt column VDD VSS VPROG INP1 INP2 INP3 INP4 INN1 INN2 INN3 INN4 IOUT IBIAS ITGT VSP VCGP_SEL VDP_SEL VTUN_SEL VINH ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 COL MODE0 MODE1 PULSE PRECHARGE STROBE ERASEI COMP
+ params: vq_p0=0 vq_p1=0 vq_p2=0 vq_p3=0 vq_p4=0 vq_p5=0 vq_p6=0 vq_p7=0 vq_n0=0 vq_n1=0 vq_n2=0 vq_n3=0 vq_n4=0 vq_n5=0 vq_n6=0 vq_n7=0 vq_i0=0 vq_i1=0 vq_i2=0 vq_i3=0 vq_i4=0 vq_i5=0 vq_i6=0 vq_i7=0

* array
Xarray VS VSS TUNP TUNN TUNI BLP BLN
+ CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7
+ IND0 IND1 IND2 IND3 IND4 IND5 IND6 IND7
+ FGP0 FGP1 FGP2 FGP3 FGP4 FGP5 FGP6 FGP7
+ FGN0 FGN1 FGN2 FGN3 FGN4 FGN5 FGN6 FGN7
+ FGI0 FGI1 FGI2 FGI3 FGI4 FGI5 FGI6 FGI7
+ vmm_array

* charge on every floating gate
NFP0 FGP0 CG0 TUNP VS BLP fgcell vq={vq_p0}
NFN0 FGN0 CG0 TUNN VS BLN fgcell vq={vq_n0}
NFI0 FGI0 CG0 TUNI VS IND0 fgcell vq={vq_i0}
NFP1 FGP1 CG1 TUNP VS BLP fgcell vq={vq_p1}
NFN1 FGN1 CG1 TUNN VS BLN fgcell vq={vq_n1}
NFI1 FGI1 CG1 TUNI VS IND1 fgcell vq={vq_i1}
NFP2 FGP2 CG2 TUNP VS BLP fgcell vq={vq_p2}
NFN2 FGN2 CG2 TUNN VS BLN fgcell vq={vq_n2}
NFI2 FGI2 CG2 TUNI VS IND2 fgcell vq={vq_i2}
NFP3 FGP3 CG3 TUNP VS BLP fgcell vq={vq_p3}
NFN3 FGN3 CG3 TUNN VS BLN fgcell vq={vq_n3}
NFI3 FGI3 CG3 TUNI VS IND3 fgcell vq={vq_i3}
NFP4 FGP4 CG4 TUNP VS BLP fgcell vq={vq_p4}
NFN4 FGN4 CG4 TUNN VS BLN fgcell vq={vq_n4}
NFI4 FGI4 CG4 TUNI VS IND4 fgcell vq={vq_i4}
NFP5 FGP5 CG5 TUNP VS BLP fgcell vq={vq_p5}
NFN5 FGN5 CG5 TUNN VS BLN fgcell vq={vq_n5}
NFI5 FGI5 CG5 TUNI VS IND5 fgcell vq={vq_i5}
NFP6 FGP6 CG6 TUNP VS BLP fgcell vq={vq_p6}
NFN6 FGN6 CG6 TUNN VS BLN fgcell vq={vq_n6}
NFI6 FGI6 CG6 TUNI VS IND6 fgcell vq={vq_i6}
NFP7 FGP7 CG7 TUNP VS BLP fgcell vq={vq_p7}
NFN7 FGN7 CG7 TUNN VS BLN fgcell vq={vq_n7}
NFI7 FGI7 CG7 TUNI VS IND7 fgcell vq={vq_i7}

* supplies of the array
Xgood VDD VSS VPROG HOLD vdd_good
Xmode VDD VSS VPROG HOLD MODE0 MODE1 PULSE PRECHARGE ERASEI COLP COLN VINH VCGP_SEL SOURCE_READ
+ READ_MODE WINDOW WINDOWB PROGRAM_LEVEL PROGRAM_LEVELB ERASE_LEVEL ERASE_LEVELB PROG PROGB
+ CG_OTHER CG_SELECTED BL_CONNECT SELECTP SELECTN PRECHARGEB INPUT_ERASE INPUT_ERASEB INPUT_SELECT mode_driver
Xprogram VSS VPROG VSP VTUN_SEL TUNI WINDOWB PROGRAM_LEVELB ERASE_LEVEL INPUT_ERASEB program_driver
Xsource VDD VSS VPROG VSP VS PROG PROGB SOURCE_READ source_switch

* row drivers
Xrow0 VDD VSS VPROG VS CG0 IND0 INP1 ROW0 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow1 VDD VSS VPROG VS CG1 IND1 INN1 ROW1 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow2 VDD VSS VPROG VS CG2 IND2 INP2 ROW2 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow3 VDD VSS VPROG VS CG3 IND3 INN2 ROW3 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow4 VDD VSS VPROG VS CG4 IND4 INP3 ROW4 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow5 VDD VSS VPROG VS CG5 IND5 INN3 ROW5 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow6 VDD VSS VPROG VS CG6 IND6 INP4 ROW6 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver
Xrow7 VDD VSS VPROG VS CG7 IND7 INN4 ROW7 READ_MODE WINDOW WINDOWB CG_OTHER CG_SELECTED INPUT_ERASE row_driver

* column drivers
Xdecode VDD VSS MODE0 MODE1 COL READ READB COLP COLN SENSEP SENSEPB SENSEN SENSENB mode_decoder
Xcolp VDD VSS VPROG VS BLP BLCP TUNP VDP_SEL VTUN_SEL VINH VSP VPRE SELECTP SELECTN
+ WINDOWB BL_CONNECT PROGRAM_LEVEL PROGRAM_LEVELB ERASE_LEVEL ERASE_LEVELB PRECHARGEB INPUT_SELECT column_driver
Xcoln VDD VSS VPROG VS BLN BLCN TUNN VDP_SEL VTUN_SEL VINH VSP VPRE SELECTN SELECTP
+ WINDOWB BL_CONNECT PROGRAM_LEVEL PROGRAM_LEVELB ERASE_LEVEL ERASE_LEVELB PRECHARGEB INPUT_SELECT column_driver

* read path
Xbias VDD VSS IBIAS READ READB BLCP BLCN VBN VREF VCN VPRE bias
Xclampp VDD VSS BLCP IOUT SENSE_IN SENSEP SENSEPB VBN VREF clamp
Xclampn VDD VSS BLCN MIRROR_IN SENSE_IN SENSEN SENSENB VBN VREF clamp
Xmirror VDD VSS MIRROR_IN IOUT VCN mirror

* comparator
Xpreamp VDD VSS SENSE_IN ITGT PREP PREN READB preamp
Xlatch VDD VSS PREP PREN STROBE COMP COMPB strongarm
.ends column
