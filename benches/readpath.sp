Read path
* Both clamps, the mirror and the bias, with transistor stand-ins for the two bit lines. Read mode runs
* a grid of I_P and I_N, verify mode checks VPRE against the clamp level, and an ac run finds the
* bandwidth from a bit line to IOUT.
.include sink.spice

* supplies, the stand-in cells and their replicas on their own
VDD VDD 0 {vdd}
VCELLP VCELLP 0 {vdd}
VCELLN VCELLN 0 {vdd}
VREPLICA VREPLICA 0 {vdd}

* mode logic through 10 kohm, read while readon is 1
.param readon=1
VREADS READS 0 {readon*vdd}
RREAD READS READ 10k
VREADBS READBS 0 {(1-readon)*vdd}
RREADB READBS READB 10k
* column P selected for verify while readon is 0
VSENSEPS SENSEPS 0 {(1-readon)*vdd}
RSENSEP SENSEPS SENSEP 10k
VSENSEPBS SENSEPBS 0 {readon*vdd}
RSENSEPB SENSEPBS SENSEPB 10k
VSENSENS SENSENS 0 0
RSENSEN SENSENS SENSEN 10k
VSENSENBS SENSENBS 0 {vdd}
RSENSENB SENSENBS SENSENB 10k

* bias from a 1 uA transistor sink
VCTRL CTRL 0 1
XSINK IBIAS CTRL 0 bench_sink
XBIAS VDD 0 IBIAS READ READB BLP BLN VBN VREF VCN VPRE bias
* precharge load, 3 uA drawn from VPRE in verify only
* The column draws from VPRE only while it precharges a bit line, which read mode never does, and in read
* the idle buffer rests VPRE on VREF.
VLOADCTRL LOADCTRL 0 {3*(1-readon)}
XLOAD VPRE LOADCTRL 0 bench_sink

* bit line P, eight cells set by a replica held at the clamp level
.param ipos=1u
XREPP REPDP CELLGP VREPLICA VREPLICA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISETP REPDP 0 {ipos/8}
VREFD REFD 0 {vdd-0.25}
EHOLDP CELLGP 0 TABLE {V(REPDP,REFD)} = (-0.001, 0) (0.003, 3)
XCP0 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP2 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP3 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP4 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP5 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP6 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP7 BLP CELLGP VCELLP VCELLP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit-line wire and isolation switch, wire estimate
CLINEP BLP 0 1.5p

* bit line N, the same, with an ac drive on the cell gates
.param ineg=1u
XREPN REPDN CELLGN VREPLICA VREPLICA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISETN REPDN 0 {ineg/8}
EHOLDN CELLGN 0 TABLE {V(REPDN,REFD)} = (-0.001, 0) (0.003, 3)
VACN CELLGN ACGN DC 0 AC 0
XCN0 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN1 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN2 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN3 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN4 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN5 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN6 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN7 BLN ACGN VCELLN VCELLN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit-line wire and isolation switch, wire estimate
CLINEN BLN 0 1.5p

* read path
XCLAMPP VDD 0 BLP IOUT PREIN SENSEP SENSEPB VBN VREF clamp
XCLAMPN VDD 0 BLN MIRRORIN PREIN SENSEN SENSENB VBN VREF clamp
XMIRROR VDD 0 MIRRORIN IOUT VCN mirror

* output held at 0.8 V, preamplifier input as a 0.75 V level
VIOUT IOUTS 0 0.8
RIOUT IOUT IOUTS 1k
VPREIN PREINS 0 0.75
RPREIN PREIN PREINS 10k

.control
let full_scale = 3.2e-6
let clamp_err_mv = 0
let mirror_err_pct = 0
let supply_ua = 0
let mirror_in_v = 0
let drain_v = 0
let vpre_err_mv = 0
let vref_err_mv = 0
let bw_mhz = 1e6
let headroom_pct = 0
let high = 0
let low = 0
let row = 0
let column = 0
let bwindex = 0
let verifyindex = 0
compose gridcurrents values 1e-8 1e-7 1e-6 3e-6 1e-5
compose bwcurrents values 1e-8 1e-5
compose verifycurrents values 1e-8 1e-7 1e-6

* read mode grid
echo read mode, I_P and I_N from 10 nA to 10 uA
while row < 5
  let column = 0
  while column < 5
    let pnow = gridcurrents[row]
    let nnow = gridcurrents[column]
    alterparam ipos = $&pnow
    alterparam ineg = $&nnow
    alterparam readon = 1
    reset
    op
    let level = v(VDD) - 0.25
    let pcell = -i(VCELLP)
    let ncell = -i(VCELLN)
    let output = i(VIOUT)
    let error = 100*abs(output - (pcell - ncell))/full_scale
    let levelerror = 1000*max(abs(v(BLP) - level), abs(v(BLN) - level))
    let supply = -i(VDD)*1e6
    let drains = max(v(XCLAMPP.XCASCODE.DRAIN), v(XCLAMPN.XCASCODE.DRAIN))
    let pua = pcell*1e6
    let nua = ncell*1e6
    let oua = output*1e6
    let blp = v(BLP)
    let bln = v(BLN)
    echo I_P $&pua uA, I_N $&nua uA: IOUT $&oua uA, error $&error % of full scale, bit lines $&blp V and $&bln V
    if error > mirror_err_pct
      let mirror_err_pct = error
    end
    if levelerror > clamp_err_mv
      let clamp_err_mv = levelerror
    end
    if supply > supply_ua
      let supply_ua = supply
    end
    if v(MIRRORIN) > mirror_in_v
      let mirror_in_v = v(MIRRORIN)
    end
    if drains > drain_v
      let drain_v = drains
    end
    let vref_err_mv = 1000*(v(VREF) - level)
    let column = column + 1
  end
  let row = row + 1
end

* mirror output at 0.4 V against 0.8 V, I_N at 10 uA
echo read mode, mirror output at 0.4 V
alterparam ipos = 1e-8
alterparam ineg = 1e-5
alterparam readon = 1
reset
op
let high = i(VIOUT)
alter VIOUT dc = 0.4
op
let low = i(VIOUT)
let headroom_pct = 100*abs(low - high)/abs(high)
echo IOUT $&high A at 0.8 V and $&low A at 0.4 V
alter VIOUT dc = 0.8

* bandwidth from bit line N to IOUT, bias on
echo read mode, bandwidth from bit line N to IOUT
while bwindex < 2
  let nnow = bwcurrents[bwindex]
  alterparam ipos = 1e-6
  alterparam ineg = $&nnow
  alterparam readon = 1
  reset
  alter VACN ac = 1
  ac dec 20 1k 1g
  let response = mag(i(VIOUT))
  let lowband = response[0]
  let relative = response/lowband
  meas ac bandwidth when relative=0.7071 fall=1
  let mhz = bandwidth/1e6
  let nua = nnow*1e6
  echo I_N $&nua uA: bandwidth $&mhz MHz
  if mhz < bw_mhz
    let bw_mhz = mhz
  end
  let bwindex = bwindex + 1
end

* verify mode, column P on the comparator and VPRE sourcing 3 uA
echo verify mode, VPRE against the clamp level of bit line P
while verifyindex < 3
  let pnow = verifycurrents[verifyindex]
  alterparam ipos = $&pnow
  alterparam ineg = 1e-7
  alterparam readon = 0
  reset
  op
  let difference = 1000*abs(v(VPRE) - v(BLP))
  let pua = pnow*1e6
  let blp = v(BLP)
  let precharge = v(VPRE)
  echo I_P $&pua uA: bit line $&blp V, VPRE $&precharge V
  if difference > vpre_err_mv
    let vpre_err_mv = difference
  end
  let verifyindex = verifyindex + 1
end

print clamp_err_mv vref_err_mv mirror_err_pct headroom_pct supply_ua mirror_in_v drain_v bw_mhz vpre_err_mv
.endc
.end
