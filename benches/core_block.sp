core block, Vos sweep for the f0 null
.include spice/addit.spice

.param a_drive=0.5 vos=0.166 f0=12.5e9

vdd vdd 0 {vdd}
vd1p d1p 0 dc {vdd} sin({vdd} {a_drive/2} {f0})
vd1n d1n 0 dc {vdd} sin({vdd} {-a_drive/2} {f0})
vb1 vb1 0 {vdd-0.15}
vb2 vb2 0 {vdd-0.15-vos}
ibc vdd ibc 200u
venb enb 0 0

xdut vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb ibc enb addit_core
xltail tail tailb addit_inductor l=0.6n fq=25e9

* 3f0 tanks with the output pair as a stand-in load
vsensep c3p_tank c3p 0
vsensen c3n_tank c3n 0
xlmidp vdd c3p_tank addit_inductor l=0.3n fq=37.5e9
xlmidn vdd c3n_tank addit_inductor l=0.3n fq=37.5e9
cloadp c3p 0 40f
cloadn c3n 0 40f
rload c3p c3n 1k

.control
set noaskquit
save i(vsensep) i(vsensen)
setplot const
let f0 = 12.5e9
let tstart = 6n - 16/f0
let step = 6
let offsets = vector(5) * step - 2 * step
let power1 = vector(5)
let amplitudes = vector(3)
let optimum = vector(3)
let amplitudes[0] = 0.4
let amplitudes[1] = 0.5
let amplitudes[2] = 0.7

let n = 0
while n < 3
  let k = 0
  while k < 5
    let vos_try = 0.018 + 0.297 * amplitudes[n] + offsets[k] * 1e-3
    let a_try = amplitudes[n]
    alterparam a_drive = $&a_try
    alterparam vos = $&vos_try
    reset
    tran 0.25p 6n $&tstart
    linearize
    let out = i(vsensep) - i(vsensen)
    let phase = 2 * pi * f0 * time
    let re1 = 2 * mean(out * cos(phase))
    let im1 = 2 * mean(out * sin(phase))
    let const.power1[const.k] = re1^2 + im1^2
    setplot const
    destroy all
    let k = k + 1
  end

  * parabola through the least |f0|^2 and its neighbours
  let best = 0
  let j = 1
  while j < 5
    if power1[j] < power1[best]
      let best = j
    end
    let j = j + 1
  end
  if best = 0
    let best = 1
  end
  if best = 4
    let best = 3
  end
  let below = power1[best - 1]
  let middle = power1[best]
  let above = power1[best + 1]
  let shift = step * (below - above) / (2 * (below - 2 * middle + above))
  let optimum[n] = 18 + 297 * amplitudes[n] + offsets[best] + shift
  let n = n + 1
end

let vos_a400 = optimum[0]
let vos_a500 = optimum[1]
let vos_a700 = optimum[2]
let slope = (optimum[2] - optimum[0]) / 300
echo "vos_opt_mv_a400 = $&vos_a400"
echo "vos_opt_mv_a500 = $&vos_a500"
echo "vos_opt_mv_a700 = $&vos_a700"
echo "vos_slope = $&slope"

* harmonics of the core current at the optimum for A = 0.5 V
let vos_try = vos_a500 * 1e-3
alterparam a_drive = 0.5
alterparam vos = $&vos_try
reset
tran 0.25p 6n $&tstart
linearize
let out = i(vsensep) - i(vsensen)
let phase = 2 * pi * 12.5e9 * time
let i1 = sqrt((2 * mean(out * cos(phase)))^2 + (2 * mean(out * sin(phase)))^2)
let i2 = sqrt((2 * mean(out * cos(2 * phase)))^2 + (2 * mean(out * sin(2 * phase)))^2)
let i3 = sqrt((2 * mean(out * cos(3 * phase)))^2 + (2 * mean(out * sin(3 * phase)))^2)
let i4 = sqrt((2 * mean(out * cos(4 * phase)))^2 + (2 * mean(out * sin(4 * phase)))^2)
let i5 = sqrt((2 * mean(out * cos(5 * phase)))^2 + (2 * mean(out * sin(5 * phase)))^2)
let i3_ma = i3 * 1e3
let rej1 = 20 * log10(i3 / i1)
let rej5 = 20 * log10(i3 / i5)
echo "i3f0_ma = $&i3_ma"
echo "core_rej_f0_db = $&rej1"
echo "core_rej_5f0_db = $&rej5"
.endc
.end
