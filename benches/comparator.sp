Comparator offset against the target current
* The cell current is mirrored from a reference into a stand-in of the cell's geometry and reaches IN
* through a pFET cascode and the verify switch, as in the column. ITGT is sunk by an nFET mirror.
* EN rises first and the cell current is switched in 2 us later, as after a tune pulse. A binary search
* on the cell current finds where COMP flips, at a settle time that scales with ITGT.
* The cell current is taken from the supply of the cell path, whose pFET wells share it, and ITGT at
* its pin, so mirror errors of the bench drop out and no capacitor current enters the figures.
* A last pair of runs holds STROBE high for 10 us while the cell current steps across the target just
* after the strobe, once each way, and counts the decisions that COMP does not keep.

* Gear integration, because trapezoidal ringing puts a 1 nA zigzag on the pin currents.
.option method=gear
.param itgt=100n ratio=1 tsettle=18u
.param ton=3u twidth=200n reverse=1

* supplies
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
Vcas vcas 0 {vdd-1.35}

* cell stand-in and bit line
Irefc refc 0 pwl(0 {itgt*ratio} {ton+tsettle+10n} {itgt*ratio} {ton+tsettle+20n} {itgt*ratio*reverse})
XMREF refc refc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCELL bl refc vcell vcell sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbl bl 0 1.5p $ bit-line wire and array estimate

* clamp cascode and the verify and read switches
XMCAS cd vcas bl vcell sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWV in verb cd vcell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR mir ver cd vcell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMIR mir mir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cin in 0 100f $ wire estimate from the clamp to the preamplifier

* target sink
Ireft vdd reft {itgt}
XMTREF reft reft 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTGT tw reft 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMTGT itgt tw 0

* enable, verify and strobe through kit inverters
VENS ens 0 pulse(0 {vdd} 1u 1n 1n 1 2)
XDEN1 ens 0 0 vdd vdd enx sky130_fd_sc_hd__inv_1
XDEN2 enx 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
VVERS vers 0 pulse(0 {vdd} {ton} 1n 1n 1 2)
XDVE1 vers 0 0 vdd vdd verx sky130_fd_sc_hd__inv_1
XDVE2 verx 0 0 vdd vdd ver sky130_fd_sc_hd__inv_1
XDVE3 ver 0 0 vdd vdd verb sky130_fd_sc_hd__inv_1
VSTS sts 0 pulse(0 {vdd} {ton+tsettle} 1n 1n {twidth} 1)
XDST1 sts 0 0 vdd vdd stx sky130_fd_sc_hd__inv_1
XDST2 stx 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

* comparator and its load
XPRE vdd 0 in itgt outp outn en preamp
XLATCH vdd 0 outp outn strobe comp compb strongarm
XLOAD1 comp 0 0 vdd vdd compl sky130_fd_sc_hd__inv_1
XLOAD2 compb 0 0 vdd vdd compbl sky130_fd_sc_hd__inv_1

.control
set noaskquit
let targets = vector(4)
let targets[0] = 3e-9
let targets[1] = 1e-8
let targets[2] = 1e-7
let targets[3] = 1e-6
let settles = vector(4)
let settles[0] = 600e-6
let settles[1] = 180e-6
let settles[2] = 18e-6
let settles[3] = 10e-6
let inlow = 9
let inhigh = 0
let flip = 1
let changes = 0
let decided_high = 0
let m = 0
let first = 1
let reversal = 1
let starts = vector(2)
let reversals = vector(2)
let reversals[0] = 0.99/1.15
let reversals[1] = 1.01/0.85
let k = 0
while k < 4
  let it = targets[k]
  let ts = settles[k]
  alterparam itgt = $&it
  alterparam tsettle = $&ts
  let tstrobe = 3e-6 + ts
  let tstop = tstrobe + 300e-9
  let tstep = ts/100
  let tread = tstrobe + 150e-9
  let tfrom = tstrobe - ts*0.1
  let lo = 0.7
  let hi = 1.6
  let below = 0
  let above = 0
  let dlo = 0
  let dhi = 0
  let n = 0

  * bisect on the cell current
  while n < 14
    let mid = (lo+hi)/2
    alterparam ratio = $&mid
    reset
    tran $&tstep $&tstop
    meas tran vcomp find v(comp) at=$&tread
    meas tran icell avg i(VCELL) from=$&tfrom to=$&tstrobe
    meas tran isink avg i(VMTGT) from=$&tfrom to=$&tstrobe
    meas tran vinmin min v(in) from=$&tfrom to=$&tstrobe
    meas tran vinmax max v(in) from=$&tfrom to=$&tstrobe
    if vinmin < inlow
      let inlow = vinmin
    end
    if vinmax > inhigh
      let inhigh = vinmax
    end
    if vcomp > 0.8
      let hi = mid
      let dhi = -icell - isink
      let above = 1
    else
      let lo = mid
      let dlo = -icell - isink
      let below = 1
    end
    let n = n + 1
  end

  * report only a bracketed flip
  let offset = (dlo+dhi)/2
  let pct = offset/isink*100
  let na = offset*1e9
  if above * below > 0
    if k = 0
      echo "offset_pct_3n = $&pct"
      echo "offset_na_3n = $&na"
    end
    if k = 1
      echo "offset_pct_10n = $&pct"
      echo "offset_na_10n = $&na"
    end
    if k = 2
      echo "offset_pct_100n = $&pct"
      echo "offset_na_100n = $&na"
    end
    if k = 3
      echo "offset_pct_1u = $&pct"
      echo "offset_na_1u = $&na"
    end
  else
    echo "no flip of COMP within the search range at ITGT = $&it"
  end
  if k = 2
    let flip = (lo+hi)/2
  end
  let k = k + 1
end
echo "in_low_v = $&inlow"
echo "in_high_v = $&inhigh"

* hold with the input reversed under STROBE, at ITGT = 100 nA
* Vectors that outlive a run are made before the first one, because each run opens a new plot.
* The cell current moves from 15% above its flip point to 1% below it, then from 15% below to 1% above.
alterparam itgt = 100n
alterparam tsettle = 18u
alterparam twidth = 10u
let starts[0] = flip*1.15
let starts[1] = flip*0.85
while m < 2
  let first = starts[m]
  let reversal = reversals[m]
  alterparam ratio = $&first
  alterparam reverse = $&reversal
  reset
  tran 10n 31.3u
  meas tran decision find v(comp) at=21.15u
  meas tran supply find v(vdd) at=21.15u
  meas tran lowest min v(comp) from=21.2u to=30.9u
  meas tran highest max v(comp) from=21.2u to=30.9u
  if decision > 0.9*supply
    let decided_high = decided_high + 1
    if lowest < 0.5*supply
      let changes = changes + 1
      echo "COMP resolved high and fell while STROBE was high, case $&m"
    end
  else
    if decision > 0.1*supply
      echo "COMP is not at a rail after the strobe, case $&m"
      let changes = changes + 1
    end
    if highest > 0.5*supply
      let changes = changes + 1
      echo "COMP resolved low and rose while STROBE was high, case $&m"
    end
  end
  let m = m + 1
end
* Each case must decide on the input before the reversal, or the hold was not tested.
if decided_high = 1
  echo "hold_changes = $&changes"
else
  echo "the reversal cases did not decide one high and one low, so the hold is untested"
end
.endc
.end
