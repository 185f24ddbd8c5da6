ADDIT core block testbench
.include spice/addit.spice
* the other three blocks as drawn, extracted by make layout, so that the block is driven and loaded as in the macro
.include build/extracted/addit_input.spice
.include build/extracted/addit_detector.spice
.include build/extracted/addit_output.spice
.include benches/fixture.inc

.param pin_dbm=0 fin_ghz=12.5 tone_ns=20 dvos_mv=0
.csparam fin_ghz={fin_ghz}
.csparam tone_ns={tone_ns}
.csparam supply={vdd}

* the core in the macro's own surroundings, with Vos moved by dvos_mv between the detector and the core
vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin_dbm} fin_ghz={fin_ghz}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xinput vdd 0 inp inn d1p d1n ibin enb addit_input
xdetector vdd 0 d1p d1n iref en enb vb1 vb2_detector ibin ibc ibo addit_detector
voffset vb2_detector vb2 dc {dvos_mv*1m}
xcore vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb ibc enb addit_core
xoutput vdd 0 c3p c3n outp outn bp bn ibo enb addit_output
xnetwork vdd 0 d1p d1n vb1 vb2 c3p c3n tail tailb outp outn bp bn ibin ibc ibo enb addit_network
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(d1p) v(d1n) v(c3p) v(c3n) v(bp) v(bn) v(vb1) v(vb2) v(inp) v(inn) v(outp) v(outn) i(vdd)
let fundamental = fin_ghz * 1e9
let stop = tone_ns * 1e-9
let earlier = 4n
let record_start = stop - earlier - 16 / fundamental
let record_step = 1 / (fundamental * 160)
setplot const
let offsets = vector(2) * 2
let real_c3 = vector(4)
let imag_c3 = vector(4)
let third_c3 = vector(4)
let vos = vector(4)
let drive = vector(4)
let phase_d1_deg = 0
let phase_c3_deg = 0
let phase_out_deg = 0
let fifth_c3 = 0
let gain_f0_db = 0
let gain_f3_db = 0
let p_dc_mw = 0

* f0 at c3 as a phasor against the drive at d1, at the macro's own Vos and 2 mV above it,
* with the tone bench's record and integration; slots 0 and 1 hold the last 16 periods,
* slots 2 and 3 the 16 periods ending 4 ns earlier
* at the macro's own Vos the phases of d1 against the input, of 3f0 at c3 against the cube of the
* drive and of the output against c3 give the tanks' tuning in the macro
let k = 0
while k < 2
  let step_mv = offsets[k]
  alterparam dvos_mv = $&step_mv
  * reset restores the netlist's options, so the method is set again after it
  reset
  option method=trap
  tran $&record_step $&stop $&record_start 0.75p

  * at the macro's own Vos this is the tone testbench's run, so its output and rail current are kept
  if k = 0
    let window_start = stop - 16 / fundamental
    meas tran i_supply avg i(vdd) from=$&window_start to=$&stop
    let const.p_dc_mw = (-i_supply + 100u) * supply * 1e3
  end
  linearize
  if k = 0
    let outp = v(outp)
    let outn = v(outn)
    let d1p = v(d1p)
    let d1n = v(d1n)
    let vb1 = v(vb1)
    let vb2 = v(vb2)
    let c3p = v(c3p)
    let c3n = v(c3n)
    let bp = v(bp)
    let bn = v(bn)
    let f0 = outp * 0 + fundamental
    wrdata core_tone.txt outp outn d1p d1n vb1 vb2 c3p c3n bp bn f0
  end
  let count = floor(16 / (fundamental * (time[1] - time[0])) + 0.5)
  let back = floor(const.earlier / (time[1] - time[0]) + 0.5)
  let window = 0
  while window < 2
    let last = length(time) - 1 - window * back
    let first = last - count + 1
    let slot = const.k + 2 * window
    let phase = 2 * pi * fundamental * (time[first,last] - time[first])
    let d1 = v(d1p)[first,last] - v(d1n)[first,last]
    let c3 = v(c3p)[first,last] - v(c3n)[first,last]
    let d1_real = 2 * mean(d1 * cos(phase))
    let d1_imag = -2 * mean(d1 * sin(phase))
    let c3_real = 2 * mean(c3 * cos(phase))
    let c3_imag = -2 * mean(c3 * sin(phase))
    let d1_magnitude = sqrt(d1_real^2 + d1_imag^2)
    let const.real_c3[slot] = (c3_real * d1_real + c3_imag * d1_imag) / d1_magnitude
    let const.imag_c3[slot] = (c3_imag * d1_real - c3_real * d1_imag) / d1_magnitude
    let const.third_c3[slot] = sqrt((2 * mean(c3 * cos(3 * phase)))^2 + (2 * mean(c3 * sin(3 * phase)))^2)
    let const.vos[slot] = mean(v(vb1)[first,last] - v(vb2)[first,last])
    let const.drive[slot] = d1_magnitude
    if slot = 0
      let input = v(inp)[first,last] - v(inn)[first,last]
      let output = v(outp)[first,last] - v(outn)[first,last]
      let d1_phasor = d1_real + j(d1_imag)
      let input_phasor = 2 * mean(input * cos(phase)) - j(2 * mean(input * sin(phase)))
      let c3_phasor = c3_real + j(c3_imag)
      let c3_third = 2 * mean(c3 * cos(3 * phase)) - j(2 * mean(c3 * sin(3 * phase)))
      let out_first = 2 * mean(output * cos(phase)) - j(2 * mean(output * sin(phase)))
      let out_third = 2 * mean(output * cos(3 * phase)) - j(2 * mean(output * sin(3 * phase)))
      let const.phase_d1_deg = 180 / pi * ph(d1_phasor / input_phasor)
      let const.phase_c3_deg = 180 / pi * ph(c3_third / d1_phasor^3)
      let const.phase_out_deg = 180 / pi * ph(out_third / c3_third)
      let const.fifth_c3 = sqrt((2 * mean(c3 * cos(5 * phase)))^2 + (2 * mean(c3 * sin(5 * phase)))^2)
      let const.gain_f0_db = 20 * log10(abs(out_first) / abs(c3_phasor))
      let const.gain_f3_db = 20 * log10(abs(out_third) / abs(c3_third))
    end
    let window = window + 1
  end
  setplot const
  destroy all
  let k = k + 1
end

* the null of f0 along the line through both phasors, and what no Vos removes, in each window
let floor_db = vector(2)
let shift = vector(2)
let window = 0
while window < 2
  let at = 2 * window
  let slope_real = (real_c3[at + 1] - real_c3[at]) / 2
  let slope_imag = (imag_c3[at + 1] - imag_c3[at]) / 2
  let shift[window] = -(real_c3[at] * slope_real + imag_c3[at] * slope_imag) / (slope_real^2 + slope_imag^2)
  let floor_real = real_c3[at] + shift[window] * slope_real
  let floor_imag = imag_c3[at] + shift[window] * slope_imag
  let floor_db[window] = 20 * log10(third_c3[at] / sqrt(floor_real^2 + floor_imag^2))
  if window = 0
    let f0_slope_uv_per_mv = 1e6 * sqrt(slope_real^2 + slope_imag^2)
    let slope_phasor = slope_real + j(slope_imag)
    let floor_phasor = floor_real + j(floor_imag)
  end
  let window = window + 1
end
let c3_f0_mv = 1e3 * sqrt(real_c3[0]^2 + imag_c3[0]^2)
let c3_f0_deg = 180 / pi * atan(imag_c3[0] / real_c3[0])
if real_c3[0] < 0
  if imag_c3[0] < 0
    let c3_f0_deg = c3_f0_deg - 180
  else
    let c3_f0_deg = c3_f0_deg + 180
  end
end
* directions of the f0 that Vos moves and of the f0 that no Vos removes, against the drive
let f0_slope_deg = 180 / pi * ph(slope_phasor)
let f0_floor_deg = 180 / pi * ph(floor_phasor)
let c3_f3_mv = 1e3 * third_c3[0]
let vos_mv = 1e3 * vos[0]
let a_d1_v = drive[0]
let core_null_mv = vos_mv + shift[0]
let null_offset_mv = -shift[0]
let f0_floor_db = floor_db[0]
let f0_floor_drift_db = abs(floor_db[0] - floor_db[1])
echo "vos_mv = $&vos_mv"
echo "a_d1_v = $&a_d1_v"
echo "c3_f0_mv = $&c3_f0_mv"
echo "c3_f0_deg = $&c3_f0_deg"
echo "c3_f3_mv = $&c3_f3_mv"
echo "core_null_mv = $&core_null_mv"
echo "null_offset_mv = $&null_offset_mv"
echo "f0_slope_uv_per_mv = $&f0_slope_uv_per_mv"
echo "f0_floor_db = $&f0_floor_db"
echo "f0_floor_drift_db = $&f0_floor_drift_db"
echo "f0_slope_deg = $&f0_slope_deg"
echo "f0_floor_deg = $&f0_floor_deg"
let c3_f5_mv = 1e3 * fifth_c3
echo "c3_f5_mv = $&c3_f5_mv"
echo "d1_deg = $&phase_d1_deg"
echo "c3_f3_deg = $&phase_c3_deg"
echo "out_f3_deg = $&phase_out_deg"
echo "out_f0_gain_db = $&gain_f0_db"
echo "out_f3_gain_db = $&gain_f3_db"
echo "p_dc_mw = $&p_dc_mw"
.endc
.end
