ADDIT output block testbench
.include spice/addit.spice
* the other three blocks as drawn, extracted by make layout, so that the block is driven and loaded as in the macro
.include build/extracted/addit_input.spice
.include build/extracted/addit_core.spice
.include build/extracted/addit_detector.spice
.include benches/fixture.inc

.param fin_ghz=12.5 tone_ns=14 drive_ma=0
.csparam fin_ghz={fin_ghz}
.csparam tone_ns={tone_ns}

* the block as the macro uses it: the extracted core and detector, the network and the load
* the input block stays quiet, so that d1 keeps its collectors and ibin its sink, and a current
* across d1 stands for its signal current
vdd vdd 0 {vdd}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xinput vdd 0 inp inn d1p d1n ibin enb addit_input
idrive d1p d1n dc 0 sin(0 {drive_ma*1m} {fin_ghz*1e9} 0 0 0)
xdetector vdd 0 d1p d1n iref en enb vb1 vb2 ibin ibc ibo addit_detector
xcore vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb ibc enb addit_core
xoutput vdd 0 c3p c3n outp outn bp bn ibo enb addit_output
xnetwork vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb outp outn bp bn ibin ibc ibo enb addit_network
xload outp outn addit_load

.control
set noaskquit
save v(d1p) v(d1n) v(c3p) v(c3n) v(outp) v(outn) v(xoutput.tail) v(xoutput.ref)
+ l.xnetwork.xloutp.lind#branch l.xnetwork.xloutn.lind#branch

setplot const
let fundamental = fin_ghz * 1e9
let stop = tone_ns * 1e-9
let record_start = stop - 4n - 16 / fundamental
let record_step = 1 / (fundamental * 160)

* quiet point
* the output inductors carry the pair's collector current alone, which is the tail less its base current
op
let collectors_quiet_ma = 1e3 * (l.xnetwork.xloutp.lind#branch + l.xnetwork.xloutn.lind#branch)
let tail_quiet_v = v(xoutput.tail)
let ref_quiet_v = v(xoutput.ref)
echo "i_collectors_quiet_ma = $&collectors_quiet_ma"
echo "v_tail_quiet_v = $&tail_quiet_v"
echo "v_ref_quiet_v = $&ref_quiet_v"

* 3.75 mA across d1 gives the tone testbench's 0.93 V at tt
alterparam drive_ma = 3.75
* reset restores the netlist's options, so the method is set again after it
reset
option method=trap
tran $&record_step $&stop $&record_start 0.75p

* last 16 periods and the 16 ending 4 ns earlier
linearize
let count = floor(16 / (const.fundamental * (time[1] - time[0])) + 0.5)
let back = floor(4n / (time[1] - time[0]) + 0.5)
let gain_db = vector(2)
let p3f0_dbm = vector(2)
let collectors_ma = vector(2)
let window = 0
while window < 2
  let last = length(time) - 1 - window * back
  let first = last - count + 1
  let phase = 2 * pi * const.fundamental * (time[first,last] - time[first])
  let c3 = v(c3p)[first,last] - v(c3n)[first,last]
  let out = v(outp)[first,last] - v(outn)[first,last]
  let c3_third = sqrt((2 * mean(c3 * cos(3 * phase)))^2 + (2 * mean(c3 * sin(3 * phase)))^2)
  let out_third = sqrt((2 * mean(out * cos(3 * phase)))^2 + (2 * mean(out * sin(3 * phase)))^2)
  let gain_db[window] = 20 * log10(out_third / c3_third)
  let p3f0_dbm[window] = 10 * log10(out_third^2 / 200 / 1e-3)
  let collectors_ma[window] = 1e3 * mean(l.xnetwork.xloutp.lind#branch[first,last] + l.xnetwork.xloutn.lind#branch[first,last])
  if window = 0
    let d1 = v(d1p)[first,last] - v(d1n)[first,last]
    let a_d1_v = sqrt((2 * mean(d1 * cos(phase)))^2 + (2 * mean(d1 * sin(phase)))^2)
    let c3_3f0_mv = 1e3 * c3_third
    let out_peak_v = vecmax(abs(out))
    let vce_p = v(outp)[first,last] - v(xoutput.tail)[first,last]
    let vce_n = v(outn)[first,last] - v(xoutput.tail)[first,last]
    let vce_peak_v = vecmax(vce_p)
    if vecmax(vce_n) > vce_peak_v
      let vce_peak_v = vecmax(vce_n)
    end
    let vce_min_v = vecmin(vce_p)
    if vecmin(vce_n) < vce_min_v
      let vce_min_v = vecmin(vce_n)
    end
    let tail_v = mean(v(xoutput.tail)[first,last])
  end
  let window = window + 1
end

let out_over_c3_db = gain_db[0]
let out_over_c3_drift_db = abs(gain_db[0] - gain_db[1])
let p3f0 = p3f0_dbm[0]
let p3f0_drift_db = abs(p3f0_dbm[0] - p3f0_dbm[1])
let collectors = collectors_ma[0]
let collectors_drift_ma = abs(collectors_ma[0] - collectors_ma[1])
echo "out_over_c3_db = $&out_over_c3_db"
echo "out_over_c3_drift_db = $&out_over_c3_drift_db"
echo "p3f0_dbm = $&p3f0"
echo "p3f0_drift_db = $&p3f0_drift_db"
echo "i_collectors_ma = $&collectors"
echo "i_collectors_drift_ma = $&collectors_drift_ma"
echo "a_d1_v = $&a_d1_v"
echo "c3_3f0_mv = $&c3_3f0_mv"
echo "out_peak_v = $&out_peak_v"
echo "vce_peak_v = $&vce_peak_v"
echo "vce_min_v = $&vce_min_v"
echo "v_tail_v = $&tail_v"
.endc
.end
