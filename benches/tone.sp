ADDIT tone bench
.include spice/addit.spice
.include benches/fixture.inc

.param pin_dbm=0 fin_ghz=12.5 tone_ns=14
.csparam fin_ghz={fin_ghz}
.csparam supply={vdd}
.csparam tone_ns={tone_ns}

vdd vdd 0 {vdd}
xbalun inp inn addit_balun pin_dbm={pin_dbm} fin_ghz={fin_ghz}
xreference iref addit_reference
ven en_source 0 {vdd}
ren en_source en 200
xdut vdd 0 inp inn outp outn en iref addit
xload outp outn addit_load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) i(vdd) v(xdut.d1p) v(xdut.d1n) v(xdut.vb1) v(xdut.vb2)
+ v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.c3p) v(xdut.c3n) v(xdut.tail)
+ v(xdut.xinput.tail) v(xdut.xinput.sinke1) v(xdut.ibin) v(xdut.xoutput.tail)

* the record keeps the last 6 ns, which hold both drift windows
* gear at 0.5 ps damps the 5f0 line and read HRR up to 0.6 dB low against 0.25 ps, while the
* trapezoidal rule at 0.5 ps stays within 0.1 dB of gear at 0.25 ps; EN does not switch here
* 0.75 ps reads HRR 0.05 to 0.17 dB and P3f0 0.03 to 0.05 dB lower than 0.5 ps for a quarter less CPU
let fundamental = fin_ghz * 1e9
let stop = tone_ns * 1e-9
let record_start = stop - 6n
let record_step = 1 / (fundamental * 160)
let window_start = stop - 16 / fundamental
let before_stop = stop - 4n
let before_start = before_stop - 16 / fundamental
option method=trap
tran $&record_step $&stop $&record_start 0.75p

meas tran i_supply avg i(vdd) from=$&window_start to=$&stop
meas tran i_supply_before avg i(vdd) from=$&before_start to=$&before_stop
meas tran inp_pp pp v(inp) from=$&window_start to=$&stop
meas tran inn_pp pp v(inn) from=$&window_start to=$&stop
let p_dc_mw = (-i_supply + 100u) * supply * 1e3
let p_dc_drift_mw = abs(i_supply - i_supply_before) * supply * 1e3
let balun_ratio = inp_pp / inn_pp
echo "p_dc_mw = $&p_dc_mw"
echo "p_dc_drift_mw = $&p_dc_drift_mw"
echo "balun_ratio = $&balun_ratio"

linearize
let outp = v(outp)
let outn = v(outn)
let d1p = v(xdut.d1p)
let d1n = v(xdut.d1n)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let b1 = v(xdut.xcore.b1)
let b2 = v(xdut.xcore.b2)
let b3 = v(xdut.xcore.b3)
let b4 = v(xdut.xcore.b4)
let c3p = v(xdut.c3p)
let c3n = v(xdut.c3n)
let core_tail = v(xdut.tail)
let input_tail = v(xdut.xinput.tail)
let sink_emitter = v(xdut.xinput.sinke1)
let sink_base = v(xdut.ibin)
let output_tail = v(xdut.xoutput.tail)
let f0 = outp * 0 + fundamental
wrdata tone.txt outp outn d1p d1n vb1 vb2 b1 b2 b3 b4 c3p c3n core_tail input_tail sink_emitter
+ sink_base output_tail f0
.endc
.end
