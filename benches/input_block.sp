ADDIT input block testbench
.include spice/addit.spice
* the other three blocks as drawn, extracted by make layout, so that the block is driven and loaded as in the macro
.include build/extracted/addit_core.spice
.include build/extracted/addit_detector.spice
.include build/extracted/addit_output.spice
.include benches/fixture.inc

.param pin=0 fin=12.5

* the input stage in the macro, into the f0 tank, traps, core and detector that load d1
vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin} fin_ghz={fin}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xdut vdd 0 inp inn d1p d1n ibin enb addit_input
xdetector vdd 0 d1p d1n iref en enb vb1 vb2 ibin ibc ibo addit_detector
xcore vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb ibc enb addit_core
xoutput vdd 0 c3p c3n outp outn bp bn ibo enb addit_output
xnetwork vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb outp outn bp bn ibin ibc ibo enb addit_network
xload outp outn addit_load

.csparam fin_hz = {fin*1e9}

.save v(inp) v(inn) v(d1p) v(d1n) v(xdut.tail) v(xdut.basep) v(xdut.basen) v(xdut.sinke1) v(xdut.sinke2) v(xdut.sinke3) v(xdut.sinke4) v(xdut.sinke5)

.control
let f0 = fin_hz
let periods = 20
let tstop = 16n
let earlier = 4n
let tstart = tstop - earlier - periods/f0

* the tone bench's integration, with a second window 4 ns earlier for the drift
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
  * reset restores the netlist's options, so the method is set again after it
  reset
  option method=trap
  tran 0.25p $&tstop $&tstart 0.75p

  * uniform grid over whole periods
  linearize v(inp) v(inn) v(d1p) v(d1n) v(xdut.tail) v(xdut.basep) v(xdut.basen) v(xdut.sinke1) v(xdut.sinke2) v(xdut.sinke3) v(xdut.sinke4) v(xdut.sinke5)
  let count = floor(periods/(f0*(time[1] - time[0])) + 0.5)
  let last = length(time) - 1
  let first = last - count + 1
  let back = floor(earlier/(time[1] - time[0]) + 0.5)

  * fifth harmonic and common mode against A in the earlier window
  let vdiff = v(d1p)[first-back,last-back] - v(d1n)[first-back,last-back]
  let vcm = (v(d1p)[first-back,last-back] + v(d1n)[first-back,last-back])/2
  let phase = 2*pi*f0*(time[first-back,last-back] - time[first-back])
  let amp1 = 2*sqrt(mean(vdiff*cos(phase))^2 + mean(vdiff*sin(phase))^2)
  let amp5 = 2*sqrt(mean(vdiff*cos(5*phase))^2 + mean(vdiff*sin(5*phase))^2)
  let cm1 = 2*sqrt(mean(vcm*cos(phase))^2 + mean(vcm*sin(phase))^2)
  let h5_earlier = 20*log10(amp1/amp5)
  let cm_earlier = 20*log10(amp1/cm1)

  let t = time[first,last]
  let phase = 2*pi*f0*(t - t[0])
  let vdiff = v(d1p)[first,last] - v(d1n)[first,last]
  let vcm = (v(d1p)[first,last] + v(d1n)[first,last])/2

  let amp1 = 2*sqrt(mean(vdiff*cos(phase))^2 + mean(vdiff*sin(phase))^2)
  let amp3 = 2*sqrt(mean(vdiff*cos(3*phase))^2 + mean(vdiff*sin(3*phase))^2)
  let amp5 = 2*sqrt(mean(vdiff*cos(5*phase))^2 + mean(vdiff*sin(5*phase))^2)
  let cm1 = 2*sqrt(mean(vcm*cos(phase))^2 + mean(vcm*sin(phase))^2)
  let vinp = v(inp)[first,last]
  let vinn = v(inn)[first,last]
  let inp1 = 2*sqrt(mean(vinp*cos(phase))^2 + mean(vinp*sin(phase))^2)
  let inn1 = 2*sqrt(mean(vinn*cos(phase))^2 + mean(vinn*sin(phase))^2)

  let cm_db = 20*log10(amp1/cm1)
  let h3_db = 20*log10(amp1/amp3)
  let h5_db = 20*log10(amp1/amp5)
  let h5_drift = abs(h5_db - h5_earlier)
  let cm_drift = abs(cm_db - cm_earlier)
  let ratio = inp1/inn1
  let tail = v(xdut.tail)[first,last]
  let low1 = vecmin(v(d1p)[first,last] - tail)
  let low2 = vecmin(v(d1n)[first,last] - tail)
  let vce_pair = (low1 + low2 - abs(low1 - low2))/2
  let vce_sink = vecmin(tail - v(xdut.sinke1)[first,last])
  foreach k 2 3 4 5
    let low = vecmin(tail - v(xdut.sinke$k)[first,last])
    let vce_sink = (vce_sink + low - abs(vce_sink - low))/2
  end
  let high1 = vecmax(v(xdut.basep)[first,last] - v(d1p)[first,last])
  let high2 = vecmax(v(xdut.basen)[first,last] - v(d1n)[first,last])
  let vbc_pair = (high1 + high2 + abs(high1 - high2))/2

  echo "a_v_$sfx = $&amp1"
  echo "cm_db_$sfx = $&cm_db"
  echo "h3_db_$sfx = $&h3_db"
  echo "h5_db_$sfx = $&h5_db"
  echo "h5_drift_db_$sfx = $&h5_drift"
  echo "cm_drift_db_$sfx = $&cm_drift"
  echo "vce_min_pair_v_$sfx = $&vce_pair"
  echo "vce_min_sink_v_$sfx = $&vce_sink"
  echo "vbc_max_v_$sfx = $&vbc_pair"
  if $p = 0
    echo "balun_ratio = $&ratio"
  end
  destroy all
end

.endc

.end
