ota1_dc: least small-signal differential gain of OTA1 over +/-0.5 V differential output
* The OTA is biased by the bias cell from the bench current IBIAS. Its cmfb node is held by a
* bench source whose level is searched at every output level until the output CM is within
* 10 uV of vcm (finding R8): bisection until the CM has been seen on both sides of vcm, then
* false position, at most 30 operating points. The differential output level is
* set by a bench-side servo (ideal elements, bench only): an ideal amplifier drives the inputs
* through a 1e12 H choke, so it acts at DC only; the AC test signal enters through 1 F.
* Gain is taken at 1 Hz at 11 levels, -0.5 ... +0.5 V. The bench prints no gain figure and exits
* with an error when any level ends outside vcm +/- 10 mV.
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias {ibias}
xb vdd vss ibias vbn vbnc vbp vbpc bias
vcmr vcm 0 {vcm}
* clocks held in p1 (CMFB sampling caps across the outputs)
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
* held CMFB control level (searched)
vcf cmfb 0 0.6
* DC servo: sv = 10*(target - v(outp)+v(outn)); inputs = vcm +/- sv/2 through the chokes
vtgt tgt 0 0
eod od 0 outp outn 1
esv sv 0 tgt od 10
eip sp vcm sv 0 0.5
ein sn vcm sv 0 -0.5
lp sp ip 1e12
ln sn in 1e12
* AC test signal (1 F couplers) and 100 ohm source resistance per input side
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cp acp ip 1
cn acn in 1
rsp ip inp 100
rsn in inn 100
* load: the integrator's feedback caps are open at DC; output wiring only
vo vdd vddo 0
xo vddo vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota1
.control
let nlev = 11
let gdb = vector(11)
let cms = vector(11)
let cfs = vector(11)
let bad = 0
let vcmv = 0
let xlast = 0
let j = 0
while j < nlev
  let vt = -0.5 + 0.1*j
  alter vtgt dc = vt
  * cmfb search: the whole range at the first level, the last level's cmfb +/- 1 mV after it
  let lo = 0.2
  let hi = 1.5
  if j > 0
    let lo = xlast - 1e-3
    let hi = xlast + 1e-3
  end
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
    let err = cm - v(vcm)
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
  let cms[j] = cm
  let vcmv = v(vcm)
  let cfs[j] = x
  let xlast = x
  if abs(cm - vcmv) > 0.01
    let bad = bad + 1
  end
  ac lin 1 1 1
  let g = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
  let gdb[j] = db(g)
  destroy all
  let j = j + 1
end
print gdb cms cfs
let cm_max_err_mv = 1000*vecmax(abs(cms - vcmv))
echo "cm_max_err_mv = $&cm_max_err_mv"
if bad > 0
  echo "ota1_dc: output CM not within vcm +/- 10 mV at $&bad levels"
  quit 1
end
let gain_min_db = vecmin(gdb)
let gain_max_db = vecmax(gdb)
let gain_mid_db = gdb[5]
let cmfb_mid = cfs[5]
let cm_mid = cms[5]
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_mid_db = $&gain_mid_db"
echo "cm_out_v = $&cm_mid"
echo "cmfb_v = $&cmfb_mid"
.endc
.end
