coupling of the drawn array at read bias
* Each control-gate line in turn carries a 1 V ac signal while the others are held. Every floating gate
* is biased through 1 Tohm, which is negligible against its capacitance at 10 kHz, so the floating-gate
* response is the capacitive divider of the extracted array with the read pFET's gate capacitance.
XA VS VSS TUNP TUNN TUNI BLP BLN CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 IND0 IND1 IND2 IND3 IND4 IND5 IND6 IND7 FGP0 FGP1 FGP2 FGP3 FGP4 FGP5 FGP6 FGP7 FGN0 FGN1 FGN2 FGN3 FGN4 FGN5 FGN6 FGN7 FGI0 FGI1 FGI2 FGI3 FGI4 FGI5 FGI6 FGI7 vmm_array

* read levels
* The lines other than the control gates are held through 1 ohm, so the read currents that the signal
* modulates do not move them.
VVS SVS 0 {vdd}
RVS SVS VS 1
VVSS SVSS 0 0
RVSS SVSS VSS 1
VBL SBL 0 {vdd-0.25}
RBLP SBL BLP 1
RBLN SBL BLN 1
VTUN STUN 0 0
RTUNP STUN TUNP 1
RTUNN STUN TUNN 1
RTUNI STUN TUNI 1
VIND SIND 0 0.8
RIND0 SIND IND0 1
RIND1 SIND IND1 1
RIND2 SIND IND2 1
RIND3 SIND IND3 1
RIND4 SIND IND4 1
RIND5 SIND IND5 1
RIND6 SIND IND6 1
RIND7 SIND IND7 1

* control-gate lines
VCG0 SCG0 0 dc 1.0 ac 0
RCG0 SCG0 CG0 100
VCG1 SCG1 0 dc 1.0 ac 0
RCG1 SCG1 CG1 100
VCG2 SCG2 0 dc 1.0 ac 0
RCG2 SCG2 CG2 100
VCG3 SCG3 0 dc 1.0 ac 0
RCG3 SCG3 CG3 100
VCG4 SCG4 0 dc 1.0 ac 0
RCG4 SCG4 CG4 100
VCG5 SCG5 0 dc 1.0 ac 0
RCG5 SCG5 CG5 100
VCG6 SCG6 0 dc 1.0 ac 0
RCG6 SCG6 CG6 100
VCG7 SCG7 0 dc 1.0 ac 0
RCG7 SCG7 CG7 100

* floating-gate bias
VFG SFG 0 {vdd-1.05}
RFGP0 SFG FGP0 1T
RFGP1 SFG FGP1 1T
RFGP2 SFG FGP2 1T
RFGP3 SFG FGP3 1T
RFGP4 SFG FGP4 1T
RFGP5 SFG FGP5 1T
RFGP6 SFG FGP6 1T
RFGP7 SFG FGP7 1T
RFGN0 SFG FGN0 1T
RFGN1 SFG FGN1 1T
RFGN2 SFG FGN2 1T
RFGN3 SFG FGN3 1T
RFGN4 SFG FGN4 1T
RFGN5 SFG FGN5 1T
RFGN6 SFG FGN6 1T
RFGN7 SFG FGN7 1T
RFGI0 SFG FGI0 1T
RFGI1 SFG FGI1 1T
RFGI2 SFG FGI2 1T
RFGI3 SFG FGI3 1T
RFGI4 SFG FGI4 1T
RFGI5 SFG FGI5 1T
RFGI6 SFG FGI6 1T
RFGI7 SFG FGI7 1T

.control
set kcg_min = 1
set kcg_max = 0
set cross_max = 0
set measured = 0
foreach row 0 1 2 3 4 5 6 7
  alter vcg$row acmag = 1
  ac lin 1 10k 10k
  foreach other 0 1 2 3 4 5 6 7
    foreach column p n i
      unlet gain
      let gain = mag(v(fg$column$other))
      if $other = $row
        let count = $measured + length(gain)
        set measured = $&count
        if gain < $kcg_min
          set kcg_min = $&gain
        end
        if gain > $kcg_max
          set kcg_max = $&gain
        end
      else
        if gain > $cross_max
          set cross_max = $&gain
        end
      end
    end
  end
  alter vcg$row acmag = 0
end
* print nothing unless every floating gate was read
if $measured = 24
  let kcg_min = $kcg_min
  let kcg_max = $kcg_max
  let cross_max = $cross_max
  let kcg_spread_pct = 200 * (kcg_max - kcg_min) / (kcg_max + kcg_min)
  print kcg_min kcg_max kcg_spread_pct cross_max
else
  echo "coupling: $measured of 24 floating gates read"
end
.endc
.end
