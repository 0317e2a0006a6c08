ota2_noise: OTA2 input-referred noise density (.noise) and output limits, for the model
* Design bench (no locked row; the model bench runs it through sdm/blockruns.py). The bench of
* ota2_dc (bias cell from IBIAS, cmfb held by a bench source searched until the output CM is vcm,
* a DC-only servo through 1e12 H chokes setting the differential output; ideal elements, bench
* only) at zero differential output, then:
*   sn_v2hz: the input-referred noise density at 1 MHz, V^2/Hz differential (the input source
*     drives the p side alone, so inoise is referred to the differential input). An ESTIMATE for
*     a clocked circuit: ngspice's devices are silent in transient and it has no periodic noise
*     analysis; 1 MHz is past the flicker corner and inside the closed-loop noise bandwidth
*     1/(4 tau) that the model samples. The 100 ohm source resistors add 3.3e-18 V^2/Hz.
*   sn_inband_uv: the input-referred noise integrated over 1 kHz..200 kHz, uV rms (flicker
*     included), printed for the datasheet.
*   clip_v: the least |differential output| with the servo asking for +/-1.6 V (beyond reach)
*     at one twentieth of its gain, so that the inputs stay within tens of mV; cmfb searched again
*     there. The model clips v2 at this level.
* The default solver: KLU breaks .noise (tools notes).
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
* noise input: the p side alone (1 F coupler), the n side's coupler grounded; 100 ohm a side
vacp acp 0 dc 0 ac 1
cp acp ip 1
cn 0 in 1
rsp ip inp 100
rsn in inn 100
vo vdd vddo 0
xo vddo vss inp inn outp outn vcm vbn vbnc vbp vbpc cmfb p1 p1b p2 p2b ota2
.control
* cmfb level for output CM = vcm at the present servo target: bisection until the CM has been
* seen on both sides of vcm, then false position, until it is within 10 uV (at most 30 points)
let vcmv = 0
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
noise v(outp,outn) vacp dec 20 1k 100meg
* the spectrum plot is the one before the integrated totals
setplot previous
let f = frequency
let sn = inoise_spectrum
let n = length(f)
let sn_v2hz = 0
let acc = 0
let i = 1
while i < n
  let fa = real(f[i-1])
  let fb = real(f[i])
  if fa < 1.0001e6
    let sn_v2hz = real(sn[i-1])^2 + (real(sn[i])^2 - real(sn[i-1])^2)*(1e6 - fa)/(fb - fa)
  end
  if fb < 2.00001e5
    let acc = acc + 0.5*(real(sn[i-1])^2 + real(sn[i])^2)*(fb - fa)
  end
  let i = i + 1
end
let sn_inband_uv = sqrt(acc)*1e6
echo "sn_v2hz = $&sn_v2hz"
echo "sn_inband_uv = $&sn_inband_uv"
setplot const
* output limits: servo at 1/20 of its gain, asking for +/-1.6 V
alter esv gain = 0.5
let clips = vector(2)
let j = 0
while j < 2
  let vt = 1.6 - 3.2*j
  alter vtgt dc = vt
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
  let cj = abs(v(outp) - v(outn))
  let clips[j] = cj
  let vin_mv = 1000*abs(v(inp) - v(inn))
  echo "ota2_noise: target $&vt V: output $&cj V with $&vin_mv mV in"
  destroy all
  let j = j + 1
end
let clip_v = vecmin(clips)
echo "clip_v = $&clip_v"
.endc
.end
