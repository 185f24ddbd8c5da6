addit output block testbench
.include benches/fixture.inc

.param fin_ghz=12.5 i3_ma=1.4 i1_ma=0.14 kick_ua=0
* macro inductors, q of 5 at 37.5 GHz from a fixed series resistance
* lmid and lout centre both driven tanks between their slow and fast tunings
.param lmid=240p lout=110p
.param rmid={2*3.14159265*37.5e9*lmid/5} rout={2*3.14159265*37.5e9*lout/5}

vdd vdd 0 {vdd}
vsense vdd vddout 0
ibo vdd ibo dc 100u
venb enb 0 dc 0

xdut vdd 0 c3p c3n outp outn bp bn ibo enb addit_output

* 2f0 trap across the output bases, as in the network
ltrapb bp trapb 2n
rtrapb trapb trapc 62.8
xctrapb trapc bn cap_cmim w=3.63u l=3.63u

* interstage and output inductors
lmidp vdd midp {lmid}
rmidp midp c3p {rmid}
lmidn vdd midn {lmid}
rmidn midn c3n {rmid}
loutp vddout outtapp {lout}
routp outtapp outp {rout}
loutn vddout outtapn {lout}
routn outtapn outn {rout}
xload outp outn addit_load

* core stand-in, f0 line 20 dB under 3f0
icorep c3p 0 dc 2.25m sin(2.25m {i3_ma*1m} {3*fin_ghz*1e9} 0 0 0)
icoren c3n 0 dc 2.25m sin(2.25m {i3_ma*1m} {3*fin_ghz*1e9} 0 0 180)
ifundp c3p 0 dc 0 sin(0 {i1_ma*1m} {fin_ghz*1e9} 0 0 0)
ifundn c3n 0 dc 0 sin(0 {i1_ma*1m} {fin_ghz*1e9} 0 0 180)
ccorep c3p 0 30f
ccoren c3n 0 30f

* stability kick
ikick c3p c3n dc 0 pulse(0 {kick_ua*1u} 1n 1p 1p 20p 1)

.save v(outp) v(outn) v(c3p) v(c3n) v(xdut.tail) v(ibo) vsense#branch

.control
set num_threads=1

* quiet point
op
let iq = 1000*vsense#branch
echo "i_tail_quiet_ma = $&iq"
echo "v_bias_v = $&v(ibo)"
echo "v_tail_v = $&v(xdut.tail)"

* band points
set tags = ( dbm_11p7 dbm_12p5 dbm_13p3 )
set itags = ( ma_11p7 ma_12p5 ma_13p3 )
set vtags = ( v_11p7 v_12p5 v_13p3 )
set fins = ( 11.7 12.5 13.3 )
set vcemax = 0
set vcemin = 10
foreach k 1 2 3
  set fin = $fins[$k]
  set tag = $tags[$k]
  set itag = $itags[$k]
  set vtag = $vtags[$k]
  alterparam fin_ghz = $fin
  reset
  let tstop = 3n + 16/($fin*1e9)
  tran 0.25p $&tstop 3n 0.25p

  let vcep = v(outp) - v(xdut.tail)
  let vcen = v(outn) - v(xdut.tail)
  let hip = vecmax(vcep)
  let hin = vecmax(vcen)
  let lop = vecmin(vcep)
  let lon = vecmin(vcen)
  if hip > $vcemax
    set vcemax = "$&hip"
  end
  if hin > $vcemax
    set vcemax = "$&hin"
  end
  if lop < $vcemin
    set vcemin = "$&lop"
  end
  if lon < $vcemin
    set vcemin = "$&lon"
  end

  linearize v(outp) v(outn) v(c3p) v(c3n) vsense#branch
  let vd = v(outp) - v(outn)
  let tw = time - time[0]
  let w0 = 2*pi*$fin*1e9
  let a1 = 2*mean(vd*cos(w0*tw))
  let b1 = 2*mean(vd*sin(w0*tw))
  let a3 = 2*mean(vd*cos(3*w0*tw))
  let b3 = 2*mean(vd*sin(3*w0*tw))
  let p1 = 10*log10((a1^2 + b1^2)/200/1e-3)
  let p3 = 10*log10((a3^2 + b3^2)/200/1e-3)
  let vmid = v(c3p) - v(c3n)
  let am = 2*mean(vmid*cos(3*w0*tw))
  let bm = 2*mean(vmid*sin(3*w0*tw))
  let vmid3 = sqrt(am^2 + bm^2)
  * vsense carries the pair collectors, so it reads the tail less the base current
  let itail = 1000*mean(vsense#branch)
  echo "p3f0_$tag = $&p3"
  echo "p1f0_$tag = $&p1"
  echo "i_tail_$itag = $&itail"
  echo "v_mid_3f0_$vtag = $&vmid3"
  if $k = 2
    * rejection beyond the 20 dB already in the stand-in
    let rej = p3 - p1 - 20
    echo "f0_rej_db = $&rej"
    echo "i_tail_ma = $&itail"
  end
end
echo "vce_max_v = $vcemax"
echo "vce_min_v = $vcemin"

* differential kick with no drive
alterparam i3_ma=0
alterparam i1_ma=0
alterparam kick_ua=200
reset
tran 0.25p 3n 0.5n 0.25p
let vd = v(outp) - v(outn)
meas tran vd_rest find vd at=0.95n
let ring = abs(vd - vd_rest)
meas tran ring_early max ring from=1.07n to=1.17n
meas tran ring_late max ring from=1.27n to=1.37n
meas tran ring_end max ring from=2.5n to=3n
let decay = 20*log10(ring_early/ring_late)/0.2
let ringuv = 1e6*ring_end
echo "kick_decay_db_per_ns = $&decay"
echo "kick_ring_end_uv = $&ringuv"
.endc
.end
