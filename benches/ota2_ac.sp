ota2_ac: loop gain and phase margin of OTA2 in its integrator network, Phi2 (pm_deg) and Phi1 (pm_p1_deg)
* int2_caps held in Phi2 (p2/p2d high, p1/p1d low, rst low) by bench sources, then in Phi1. The loop
* is opened at the OTA input by series voltage injection (Middlebrook): 0 V DC sources between each
* summing node and the OTA input pin carry the AC signal, so the operating point and the loading stay
* those of the closed integrator. T = -v(return)/v(injected).
* DC: 1e12 H chokes from each output to its summing node (bench only, open at AC) set the DC point;
* the held cmfb level is searched in each phase until the output CM is within 10 uV of vcm (finding
* R8), by bisection until the CM has been seen on both sides of vcm and then false position, at
* most 30 operating points. The bench fails with no figure unless both end within vcm +/- 10 mV.
* Loads on v2: the comparator (comp cell, clock pc: reset in Phi2, evaluating in Phi1; tied to p1 here) in both
* phases; in Phi1 also int1's Cg (1 Cu per side, crossed, sampling v2) and int2's own Cd (inside
* int2_caps).
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias {ibias}
xb vdd vss ibias vbn vbnc vbp vbpc bias
vcmr vcm0 0 {vcm}
rcm vcm0 vcm 25
* phases (start in Phi2)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
* v1 inputs at vcm (100 ohm per side), DAC levels (25 ohm per rail)
vx x0 0 {vcm}
rxp x0 v1p 100
rxn x0 v1n 100
vrp rp0 0 {vrefp}
vrn rn0 0 {vrefn}
rdp rp0 dacp 25
rdn rn0 dacn 25
xc vdd vss v1p v1n dacp dacn sump sumn outp outn vcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db int2_caps
* loop break: OTA inp = sumn, inn = sump, through the injection sources
vjp inp sumn dc 0 ac 0.5
vjn inn sump dc 0 ac -0.5
* DC-only feedback (bench)
lfp outp sump 1e12
lfn outn sumn 1e12
* comparator, its outputs loaded by the two DACs' TG gates and the dout flop (est. 10 fF each)
xcmp vdd vss outp outn p1 rstb cy cyb comp
ccy cy 0 10f
ccyb cyb 0 10f
* int1's Cg on v2 in Phi1 (switch p1d, 1 Cu to vcm-level plate); open in Phi2
xcgp vcm cgp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
xcgn vcm cgn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 m=1 mult=1
xsgpn outn p1d cgp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgpp outn p1db cgp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgnn outp p1d cgn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgnp outp p1db cgn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcf cmfb 0 0.6
xo vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota2
.control
let pms = vector(2)
let ugfs = vector(2)
let lgs = vector(2)
let cms = vector(2)
let bad = 0
let ph = 0
let x = 0
let cm = 0
let vcmv = 0
let vddv = 0
while ph < 2
  if ph = 1
    op
    let vddv = v(vdd)
    destroy all
    alter vp2 dc = 0
    alter vp2d dc = 0
    alter vp2b dc = vddv
    alter vp2db dc = vddv
    alter vp1 dc = vddv
    alter vp1d dc = vddv
    alter vp1b dc = 0
    alter vp1db dc = 0
  end
  let lo = 0.2
  let hi = 1.5
  let elo = 0
  let ehi = 0
  let side = 0
  let k = 0
  while k < 30
    let x = (lo + hi)/2
    if elo > 0
      if ehi < 0
        let x = lo + elo*(hi - lo)/(elo - ehi)
      end
    end
    alter vcf dc = x
    op
    let cm = (v(outp)+v(outn))/2
    let vcmv = v(vcm)
    let err = cm - vcmv
    if abs(err) < 1e-5
      break
    end
    if err > 0
      let lo = x
      let elo = err
      if side = 1
        let ehi = ehi/2
      end
      let side = 1
    else
      let hi = x
      let ehi = err
      if side = -1
        let elo = elo/2
      end
      let side = -1
    end
    let k = k + 1
  end
  destroy all
  let cms[ph] = cm
  if abs(cm - vcmv) > 0.01
    let bad = bad + 1
  end
  ac dec 40 1k 2g
  let t = -(v(sumn)-v(sump))/(v(inp)-v(inn))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pms[ph] = 180 + phu
  let ugfs[ph] = ugf/1e6
  let lgs[ph] = tdb[0]
  destroy all
  let ph = ph + 1
end
let cm_out_v = cms[0]
let cm_out_p1_v = cms[1]
echo "cm_out_v = $&cm_out_v"
echo "cm_out_p1_v = $&cm_out_p1_v"
if bad > 0
  echo "ota2_ac: output CM not within vcm +/- 10 mV"
  quit 1
end
let pm_deg = pms[0]
let ugf_mhz = ugfs[0]
let loop_gain_db = lgs[0]
let pm_p1_deg = pms[1]
let ugf_p1_mhz = ugfs[1]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "pm_p1_deg = $&pm_p1_deg"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
.endc
.end
