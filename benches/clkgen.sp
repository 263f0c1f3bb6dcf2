clkgen: chopper phases, dead time and modes with asynchronous chop_en and rst_sum

vdd vdd 0 {vdd}

* 50 kHz clock, rising edges at 3 us + k 20 us, 5 ns edges in 0.5 ns pieces
vclk clk_src 0 pwl( 0 0 3u 0 3.0005u {0.1*vdd} 3.0010u {0.2*vdd} 3.0015u {0.3*vdd} 3.0020u {0.4*vdd}
+ 3.0025u {0.5*vdd} 3.0030u {0.6*vdd} 3.0035u {0.7*vdd} 3.0040u {0.8*vdd} 3.0045u {0.9*vdd} 3.0050u {vdd}
+ 13u {vdd} 13.0005u {0.9*vdd} 13.0010u {0.8*vdd} 13.0015u {0.7*vdd} 13.0020u {0.6*vdd} 13.0025u {0.5*vdd}
+ 13.0030u {0.4*vdd} 13.0035u {0.3*vdd} 13.0040u {0.2*vdd} 13.0045u {0.1*vdd} 13.0050u 0 20u 0) r=0
rclk clk_src clk_chop 1k

* chop_en up at 27.3 us and down at 217.9 us; rst_sum down at 61.7 us, up at 131.1 us, down at 150.4 us
ven en_src 0 pwl( 0 0 27.3u 0 27.3005u {0.1*vdd} 27.3010u {0.2*vdd} 27.3015u {0.3*vdd} 27.3020u {0.4*vdd}
+ 27.3025u {0.5*vdd} 27.3030u {0.6*vdd} 27.3035u {0.7*vdd} 27.3040u {0.8*vdd} 27.3045u {0.9*vdd} 27.3050u {vdd}
+ 217.9u {vdd} 217.9005u {0.9*vdd} 217.9010u {0.8*vdd} 217.9015u {0.7*vdd} 217.9020u {0.6*vdd} 217.9025u {0.5*vdd}
+ 217.9030u {0.4*vdd} 217.9035u {0.3*vdd} 217.9040u {0.2*vdd} 217.9045u {0.1*vdd} 217.9050u 0)
ren en_src chop_en 1k
vrst rst_src 0 pwl( 0 {vdd} 61.7u {vdd} 61.7005u {0.9*vdd} 61.7010u {0.8*vdd} 61.7015u {0.7*vdd} 61.7020u {0.6*vdd}
+ 61.7025u {0.5*vdd} 61.7030u {0.4*vdd} 61.7035u {0.3*vdd} 61.7040u {0.2*vdd} 61.7045u {0.1*vdd} 61.7050u 0
+ 131.1u 0 131.1005u {0.1*vdd} 131.1010u {0.2*vdd} 131.1015u {0.3*vdd} 131.1020u {0.4*vdd} 131.1025u {0.5*vdd}
+ 131.1030u {0.6*vdd} 131.1035u {0.7*vdd} 131.1040u {0.8*vdd} 131.1045u {0.9*vdd} 131.1050u {vdd} 150.4u {vdd}
+ 150.4005u {0.9*vdd} 150.4010u {0.8*vdd} 150.4015u {0.7*vdd} 150.4020u {0.6*vdd} 150.4025u {0.5*vdd} 150.4030u {0.4*vdd}
+ 150.4035u {0.3*vdd} 150.4040u {0.2*vdd} 150.4045u {0.1*vdd} 150.4050u 0)
rrst rst_src rst_sum 1k

xdut vdd 0 clk_chop chop_en rst_sum phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b halec_clkgen

* chopper gates and wire on the phase lines, demodulator gates on the others
cl1 phi1 0 300f
cl2 phi1_b 0 300f
cl3 phi2 0 300f
cl4 phi2_b 0 300f
cl5 dem1 0 200f
cl6 dem1_b 0 200f
cl7 dem2 0 200f
cl8 dem2_b 0 200f

.control
set num_threads=1
save time v(vdd) v(phi1) v(phi1_b) v(phi2) v(phi2_b) v(dem1) v(dem1_b) v(dem2) v(dem2_b) i(vdd) v(clk_chop)
option method=gear
tran 10n 240u 0 20n

let vsup = v(vdd)[0]
let vh = vsup / 2
meas tran ichop avg i(vdd) from=83u to=123u
meas tran ioff avg i(vdd) from=5u to=25u

* dead time at every chopping edge
let edges12 = vector(6)
let edges12[0] = 73u
let edges12[1] = 93u
let edges12[2] = 113u
let edges12[3] = 173u
let edges12[4] = 193u
let edges12[5] = 213u
let edges21 = vector(5)
let edges21[0] = 83u
let edges21[1] = 103u
let edges21[2] = 123u
let edges21[3] = 183u
let edges21[4] = 203u
let gapmin = 1
let gapsum12 = 0
let gapsum21 = 0
let j = 0
while j < 6
  let td = edges12[j] - 0.5u
  meas tran tf when v(phi1)=$&vh fall=1 td=$&td
  meas tran tr when v(phi2)=$&vh rise=1 td=$&td
  let gap = tr - tf
  if gap < gapmin
    let gapmin = gap
  end
  let gapsum12 = gapsum12 + gap
  let j = j + 1
end
let j = 0
while j < 5
  let td = edges21[j] - 0.5u
  meas tran tf when v(phi2)=$&vh fall=1 td=$&td
  meas tran tr when v(phi1)=$&vh rise=1 td=$&td
  let gap = tr - tf
  if gap < gapmin
    let gapmin = gap
  end
  let gapsum21 = gapsum21 + gap
  let j = j + 1
end
let nonoverlap = gapmin * 1e9
let deadtime = (gapsum12 / 6 + gapsum21 / 5) / 20u * 100

* modes, sampled every 0.25 us away from input and clock edges
let phi1s = v(phi1)
let phi1bs = v(phi1_b)
let phi2s = v(phi2)
let phi2bs = v(phi2_b)
let dem1s = v(dem1)
let dem1bs = v(dem1_b)
let dem2s = v(dem2)
let dem2bs = v(dem2_b)
let errors = 0
let samples = 0
let ts = 1u
while ts < 239u
  let phase = ts - 3u - 20u * floor((ts - 3u) / 20u)
  let nearclk = 0
  if phase < 0.3u
    let nearclk = 1
  end
  if abs(phase - 10u) < 0.3u
    let nearclk = 1
  end
  if phase > 19.7u
    let nearclk = 1
  end
  let nearin = 0
  if abs(ts - 27.3u) < 0.3u
    let nearin = 1
  end
  if abs(ts - 61.7u) < 0.3u
    let nearin = 1
  end
  if abs(ts - 131.1u) < 0.3u
    let nearin = 1
  end
  if abs(ts - 150.4u) < 0.3u
    let nearin = 1
  end
  if abs(ts - 217.9u) < 0.3u
    let nearin = 1
  end
  if nearin = 0
    if nearclk = 0
      meas tran a1 find v(phi1) at=$&ts
      meas tran a1b find v(phi1_b) at=$&ts
      meas tran a2 find v(phi2) at=$&ts
      meas tran a2b find v(phi2_b) at=$&ts
      meas tran d1 find v(dem1) at=$&ts
      meas tran d1b find v(dem1_b) at=$&ts
      meas tran d2 find v(dem2) at=$&ts
      meas tran d2b find v(dem2_b) at=$&ts
      let want1 = 0
      let want2 = 0
      let wantd1 = 1
      let wantd2 = 0
      let chopping = 0
      if ts > 63u
        if ts < 131.1u
          let chopping = 1
        end
      end
      if ts > 163u
        if ts < 217.9u
          let chopping = 1
        end
      end
      if ts > 27.3u
        if ts < 217.9u
          let want1 = 1
          let want2 = 1
        end
      end
      if chopping = 1
        let want1 = 0
        let want2 = 1
        if phase < 10u
          let want1 = 1
          let want2 = 0
        end
        let wantd1 = want1
        let wantd2 = want2
      end
      let bad = 0
      if abs(a1 - want1 * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(a1b - (1 - want1) * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(a2 - want2 * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(a2b - (1 - want2) * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(d1 - wantd1 * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(d1b - (1 - wantd1) * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(d2 - wantd2 * vsup) > 0.1 * vsup
        let bad = 1
      end
      if abs(d2b - (1 - wantd2) * vsup) > 0.1 * vsup
        let bad = 1
      end
      let errors = errors + bad
      let samples = samples + 1
    end
  end
  let ts = ts + 0.25u
end

let ichop_ua = abs(ichop) * 1e6
let ioff_na = abs(ioff) * 1e9
echo "nonoverlap_ns = $&nonoverlap"
echo "deadtime_pct = $&deadtime"
echo "mode_errors = $&errors"
echo "mode_samples = $&samples"
echo "i_chop_ua = $&ichop_ua"
echo "i_clk_off_na = $&ioff_na"
.endc
.end
