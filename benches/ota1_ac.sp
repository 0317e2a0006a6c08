ota1_ac: loop gain and phase margin of OTA1 in its Phi2 integrator network
* int1_caps held in Phi2 (p2/p2d high, p1/p1d low, rst low) by bench sources; the OTA's own SC CMFB
* is in its p2 (refresh) state. The loop is opened at the OTA input by series voltage injection
* (Middlebrook): 0 V DC sources between each summing node and the OTA input pin carry the AC test
* signal, so the operating point and all loading stay as in the closed integrator; the gate side is
* high-impedance against the summing node, so T = -v(return)/v(injected) is accurate.
* DC: the integrator has no DC feedback, so 1e12 H chokes from each output to its summing node
* (bench only, open at AC) set the DC point; the held cmfb level is searched until the output CM is
* within 10 uV of vcm (finding R8), by bisection until the CM has been seen on both sides of vcm
* and then false position, at most 30 operating points. The bench fails with no figure unless the
* CM ends within vcm +/- 10 mV.
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias {ibias}
xb vdd vss ibias vbn vbnc vbp vbpc bias
vcmr vcm0 0 {vcm}
rcm vcm0 vcm 25
* phases held in Phi2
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
* inputs: x at vcm (100 ohm per side), DAC levels (25 ohm per rail), v2 at vcm (100 ohm)
vx x0 0 {vcm}
rxp x0 xp 100
rxn x0 xn 100
vrp rp0 0 {vrefp}
vrn rn0 0 {vrefn}
rdp rp0 dacp 25
rdn rn0 dacn 25
rv2p x0 v2p 100
rv2n x0 v2n 100
xc vdd vss xp xn dacp dacn v2p v2n sump sumn outp outn vcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db int1_caps
* loop break: OTA inp = sumn, inn = sump, through the injection sources
vjp inp sumn dc 0 ac 0.5
vjn inn sump dc 0 ac -0.5
* DC-only feedback (bench)
lfp outp sump 1e12
lfn outn sumn 1e12
* next stage in Phi2: int2's Cs2 input switches (off) and the v1 wiring, estimated
cl2p outp 0 15f
cl2n outn 0 15f
vcf cmfb 0 0.6
xo vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota1
.control
let lo = 0.2
let hi = 1.5
let x = 0
let cm = 0
let vcmv = 0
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
echo "cm_out_v = $&cm"
echo "cmfb_v = $&x"
if abs(cm - vcmv) > 0.01
  echo "ota1_ac: output CM not within vcm +/- 10 mV"
  quit 1
end
ac dec 40 1k 2g
let t = -(v(sumn)-v(sump))/(v(inp)-v(inn))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
let loop_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
