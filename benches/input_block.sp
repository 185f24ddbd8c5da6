ADDIT input block testbench
.include benches/fixture.inc

.param pin=0 fin=12.5 sleep=0
.param lin=0.52n
.param ltrap=0.3217n ltrap5=0.435n

vdd vdd 0 {vdd}
vtank vdd tank 0
venb enb 0 {sleep*vdd}
iibin vdd ibin {(1 - sleep)*200u}

xbalun inp inn addit_balun pin_dbm={pin} fin_ghz={fin}
xdut vdd 0 inp inn d1p d1n ibin enb addit_input

* f0 tank, q = 5 at 12.5 GHz
linp tank linpm {lin}
rlinp linpm d1p {6.283185*12.5e9*lin/5}
linn tank linnm {lin}
rlinn linnm d1n {6.283185*12.5e9*lin/5}

* 3f0 trap, q = 5 at 37.5 GHz
ltrap d1p trapm {ltrap}
rtrap trapm trapc {6.283185*37.5e9*ltrap/5}
xctrap trapc d1n cap_cmim w=6.06u l=6.06u

* 5f0 trap, q = 5 at 62.5 GHz
ltrap5 d1p trap5m {ltrap5}
rtrap5 trap5m trap5c {6.283185*62.5e9*ltrap5/5}
xctrap5 trap5c d1n cap_cmim w=3.1u l=3.1u

* core and detector inputs
cloadp d1p 0 80f
cloadn d1n 0 80f

.csparam fin_hz = {fin*1e9}

.save v(inp) v(inn) v(d1p) v(d1n) i(vtank) i(vdd) v(xdut.tail) v(xdut.basep) v(xdut.basen) v(xdut.sinke1) v(xdut.sinke2) v(xdut.sinke3) v(xdut.sinke4) v(xdut.sinke5)

.control
let f0 = fin_hz
let periods = 20
let tstop = 8n
let tstart = tstop - periods/f0

foreach p -5 0 5
  if $p < 0
    set sfx = m5
  else
    if $p > 0
      set sfx = p5
    else
      set sfx = 0
    end
  end
  alterparam pin = $p
  reset
  tran 0.25p $&tstop $&tstart 0.25p

  * uniform grid over whole periods
  linearize v(inp) v(inn) v(d1p) v(d1n) i(vtank) v(xdut.tail) v(xdut.basep) v(xdut.basen) v(xdut.sinke1) v(xdut.sinke2) v(xdut.sinke3) v(xdut.sinke4) v(xdut.sinke5)
  let n = length(time) - 1
  let t = time[0,n-1]
  let phase = 2*pi*f0*(t - t[0])
  let vdiff = v(d1p)[0,n-1] - v(d1n)[0,n-1]
  let vcm = (v(d1p)[0,n-1] + v(d1n)[0,n-1])/2

  let amp1 = 2*sqrt(mean(vdiff*cos(phase))^2 + mean(vdiff*sin(phase))^2)
  let amp3 = 2*sqrt(mean(vdiff*cos(3*phase))^2 + mean(vdiff*sin(3*phase))^2)
  let amp5 = 2*sqrt(mean(vdiff*cos(5*phase))^2 + mean(vdiff*sin(5*phase))^2)
  let cm1 = 2*sqrt(mean(vcm*cos(phase))^2 + mean(vcm*sin(phase))^2)
  let vinp = v(inp)[0,n-1]
  let vinn = v(inn)[0,n-1]
  let inp1 = 2*sqrt(mean(vinp*cos(phase))^2 + mean(vinp*sin(phase))^2)
  let inn1 = 2*sqrt(mean(vinn*cos(phase))^2 + mean(vinn*sin(phase))^2)

  let cm_db = 20*log10(amp1/cm1)
  let h3_db = 20*log10(amp1/amp3)
  let h5_db = 20*log10(amp1/amp5)
  let ratio = inp1/inn1
  let itail = 1000*mean(i(vtank)[0,n-1])
  let tail = v(xdut.tail)[0,n-1]
  let low1 = vecmin(v(d1p)[0,n-1] - tail)
  let low2 = vecmin(v(d1n)[0,n-1] - tail)
  let vce_pair = (low1 + low2 - abs(low1 - low2))/2
  let vce_sink = vecmin(tail - v(xdut.sinke1)[0,n-1])
  foreach k 2 3 4 5
    let low = vecmin(tail - v(xdut.sinke$k)[0,n-1])
    let vce_sink = (vce_sink + low - abs(vce_sink - low))/2
  end
  let high1 = vecmax(v(xdut.basep)[0,n-1] - v(d1p)[0,n-1])
  let high2 = vecmax(v(xdut.basen)[0,n-1] - v(d1n)[0,n-1])
  let vbc_pair = (high1 + high2 + abs(high1 - high2))/2

  echo "a_v_$sfx = $&amp1"
  echo "cm_db_$sfx = $&cm_db"
  echo "h3_db_$sfx = $&h3_db"
  echo "h5_db_$sfx = $&h5_db"
  echo "i_tail_ma_$sfx = $&itail"
  echo "vce_min_pair_v_$sfx = $&vce_pair"
  echo "vce_min_sink_v_$sfx = $&vce_sink"
  echo "vbc_max_v_$sfx = $&vbc_pair"
  if $p = 0
    echo "balun_ratio = $&ratio"
  end
  destroy all
end

* asleep, with the 0 dBm tone still running
alterparam pin = 0
alterparam sleep = 1
reset
tran 0.25p 2n 1n 0.25p
let i_sleep = -1e6*mean(i(vdd))
echo "i_sleep_ua = $&i_sleep"
.endc

.end
